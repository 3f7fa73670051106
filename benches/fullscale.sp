fullscale
* full-scale current over the current into IREF, every cell latched on

.include benches/analog_fixture.inc

* KLU in place of SPARSE: at tt it gave every printed figure the same in 1.7 s of analysis
* against 6.3 s, which SPARSE spends ordering the whole DAC's matrix. The transient benches
* keep SPARSE, since KLU ran a 200 ns stretch of the coarse ramp over 2.5 times slower.
.options klu

.control
set num_threads=1
op

* check the switch gates and the CS nodes
let gate_low_max_v = -10
let gate_high_min_v = 10
let vcs_max_v = -10
let cell = 0
while cell < 36
  if v(sw$&cell) > gate_low_max_v
    let gate_low_max_v = v(sw$&cell)
  end
  if v(swb$&cell) < gate_high_min_v
    let gate_high_min_v = v(swb$&cell)
  end
  if v(cs$&cell) > vcs_max_v
    let vcs_max_v = v(cs$&cell)
  end
  let cell = cell + 1
end
echo "gate_low_max_v = $&gate_low_max_v"
echo "gate_high_min_v = $&gate_high_min_v"
echo "vcs_max_v = $&vcs_max_v"
echo "vbp_v = $&v(vbp)"
echo "vbc_v = $&v(vbc)"

* full-scale ratio, nominal 100 (1.0 mA over 10 uA)
let outp_ma = 1000 * i(voutp_sense)
let outn_ua = 1e6 * i(voutn_sense)
let ratio = i(voutp_sense) / i(viref_sense)
echo "outp_ma = $&outp_ma"
echo "outn_ua = $&outn_ua"
let fs_v = v(outp) - v(vssa)
echo "fs_v = $&fs_v"
echo "ratio = $&ratio"
.endc
.end
