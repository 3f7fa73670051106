* supplies of the whole-DAC benches

* every supply and ground through 1 ohm
VDDA_SOURCE vdda_source 0 {vdd}
RVDDA vdda_source VDDA 1
RVSSA VSSA 0 1
VDDD_SOURCE vddd_source 0 {vddd}
RVDDD vddd_source VDDD 1
RVSSD VSSD 0 1
VDDDRV_SOURCE vdddrv_source 0 {vddd}
RVDDDRV vdddrv_source VDDDRV 1
RVSSDRV VSSDRV 0 1
