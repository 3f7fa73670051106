noise
* full-scale output noise from 1 kHz to 250 MHz, estimated from .noise

.include benches/analog_fixture.inc

.control
set num_threads=1
op

* LSB at code 1023; OUTN carries only leakage, as OUTP does at code 0
let lsb = (v(outp) - v(outn)) / 1023
let gate_low_v = v(sw0)
echo "gate_low_v = $&gate_low_v"
let lsb_mv = 1000 * lsb
echo "lsb_mv = $&lsb_mv"
echo "vbp_v = $&v(vbp)"

noise v(outp,vssa) IREF_SOURCE dec 20 1k 250meg 
setplot noise2
let noise_uv = 1e6 * onoise_total
let noise_lsb = onoise_total / op1.lsb
echo "noise_uv = $&noise_uv"
echo "noise_lsb = $&noise_lsb"
.endc
.end
