* supplies of the whole-DAC benches in the package

* every supply and ground through 1 ohm and its own 1 nH bond wire
VDDA_SOURCE vdda_source 0 {vdd}
RVDDA vdda_source vdda_wire 1
LVDDA vdda_wire VDDA 1n
RVSSA vssa_wire 0 1
LVSSA VSSA vssa_wire 1n
VDDD_SOURCE vddd_source 0 {vddd}
RVDDD vddd_source vddd_wire 1
LVDDD vddd_wire VDDD 1n
RVSSD vssd_wire 0 1
LVSSD VSSD vssd_wire 1n
VDDDRV_SOURCE vdddrv_source 0 {vddd}
RVDDDRV vdddrv_source vdddrv_wire 1
LVDDDRV vdddrv_wire VDDDRV 1n
RVSSDRV vssdrv_wire 0 1
LVSSDRV VSSDRV vssdrv_wire 1n
