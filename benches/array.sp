array
* cell currents of cs_array against their weights, fed from bench sources alone

* supply through 1 ohm, reference current into the array's own reference stack, cascode gates on VBP
VDDA vdda_source 0 {vdd}
RVDDA vdda_source vdda 1
IREF vbp 0 10u
EVBC vbc 0 vbp 0 1

XARR vdda vbp vbc cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11
+ cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23
+ cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31 cs32 cs33 cs34 cs35 cs_array

* every cell output held at 0.8 V
VCS0 cs0 0 0.8
VCS1 cs1 0 0.8
VCS2 cs2 0 0.8
VCS3 cs3 0 0.8
VCS4 cs4 0 0.8
VCS5 cs5 0 0.8
VCS6 cs6 0 0.8
VCS7 cs7 0 0.8
VCS8 cs8 0 0.8
VCS9 cs9 0 0.8
VCS10 cs10 0 0.8
VCS11 cs11 0 0.8
VCS12 cs12 0 0.8
VCS13 cs13 0 0.8
VCS14 cs14 0 0.8
VCS15 cs15 0 0.8
VCS16 cs16 0 0.8
VCS17 cs17 0 0.8
VCS18 cs18 0 0.8
VCS19 cs19 0 0.8
VCS20 cs20 0 0.8
VCS21 cs21 0 0.8
VCS22 cs22 0 0.8
VCS23 cs23 0 0.8
VCS24 cs24 0 0.8
VCS25 cs25 0 0.8
VCS26 cs26 0 0.8
VCS27 cs27 0 0.8
VCS28 cs28 0 0.8
VCS29 cs29 0 0.8
VCS30 cs30 0 0.8
VCS31 cs31 0 0.8
VCS32 cs32 0 0.8
VCS33 cs33 0 0.8
VCS34 cs34 0 0.8
VCS35 cs35 0 0.8

.control
set num_threads=1
op
echo "vbp_v = $&v(vbp)"

* full scale over the reference current, nominal 100
let total = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let total = total + i(vcs$k)
end
let ratio = total / 10u
echo "ratio = $&ratio"

* largest distance of a cell from its weight, in LSB of this run's full scale
let lsb = total / 1023
let dev_max_lsb = 0
let weight = 32
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  if $k = 31
    let weight = 1
  end
  if $k > 31
    let weight = 2 * weight
  end
  let dev = abs(i(vcs$k) / lsb - weight)
  if dev > dev_max_lsb
    let dev_max_lsb = dev
  end
end
echo "dev_max_lsb = $&dev_max_lsb"
let unary_lsb = i(vcs0) / lsb / 32
let one_lsb = i(vcs31) / lsb
echo "unary_lsb = $&unary_lsb"
echo "one_lsb = $&one_lsb"
.endc

.end
