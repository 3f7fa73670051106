headroom

* supply and ground through 1 ohm, and the reference
VDDA vdda_source 0 {vdd}
RVDDA vdda_source vdda 1
RVSSA vssa 0 1
IREF 0 iref 10u
RREF iref 0 10Meg
CREF iref 0 1p
VPIN iref irefpin 0

* blocks under test
XBIAS vdda vssa irefpin vbp vbc bias_gen
XARR vdda vbp vbc cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11
+ cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23
+ cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31 cs32 cs33 cs34 cs35 cs_array

* hold every cell output at the highest allowed CS voltage
VCS0 cs0 0 0.95
VCS1 cs1 0 0.95
VCS2 cs2 0 0.95
VCS3 cs3 0 0.95
VCS4 cs4 0 0.95
VCS5 cs5 0 0.95
VCS6 cs6 0 0.95
VCS7 cs7 0 0.95
VCS8 cs8 0 0.95
VCS9 cs9 0 0.95
VCS10 cs10 0 0.95
VCS11 cs11 0 0.95
VCS12 cs12 0 0.95
VCS13 cs13 0 0.95
VCS14 cs14 0 0.95
VCS15 cs15 0 0.95
VCS16 cs16 0 0.95
VCS17 cs17 0 0.95
VCS18 cs18 0 0.95
VCS19 cs19 0 0.95
VCS20 cs20 0 0.95
VCS21 cs21 0 0.95
VCS22 cs22 0 0.95
VCS23 cs23 0 0.95
VCS24 cs24 0 0.95
VCS25 cs25 0 0.95
VCS26 cs26 0 0.95
VCS27 cs27 0 0.95
VCS28 cs28 0 0.95
VCS29 cs29 0 0.95
VCS30 cs30 0 0.95
VCS31 cs31 0 0.95
VCS32 cs32 0 0.95
VCS33 cs33 0 0.95
VCS34 cs34 0 0.95
VCS35 cs35 0 0.95

.control
set num_threads=1
op

* gate levels
let vbp_v = v(vbp)
let vbc_v = v(vbc)
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"

* walk the cells for the smallest source and cascode VSD
let src_vsd_min_v = 10
let casc_vsd_min_v = 10
let total = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let src_vsd = v(vdda) - v(xarr.n$k)
  let casc_vsd = v(xarr.n$k) - v(cs$k)
  if src_vsd < src_vsd_min_v
    let src_vsd_min_v = src_vsd
  end
  if casc_vsd < casc_vsd_min_v
    let casc_vsd_min_v = casc_vsd
  end
  let total = total + i(vcs$k)
end
echo "src_vsd_min_v = $&src_vsd_min_v"
echo "casc_vsd_min_v = $&casc_vsd_min_v"

* full-scale current over the current into the IREF pin
let ratio = total / i(vpin)
echo "ratio = $&ratio"
.endc

.end
