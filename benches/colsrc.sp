column current source against the column voltage

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 {vdd}
iiref vdd iref dc 5u
rsrc vdd iref 1g

* BLOCKS
xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias
xcol col vbn vbc 0 colsrc

* RECEIVING DIODES OF THE OTHER BLOCKS
vm_ota  ib_ota  d_ota  0
vm_cmp  ib_cmp  d_cmp  0
vm_ramp ib_ramp d_ramp 0
xload_ota  d_ota  d_ota  0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_cmp  d_cmp  d_cmp  0 0 sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xload_ramp d_ramp d_ramp 0 0 sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* COLUMN
vcol col 0 0.6

.control
set num_threads=1
save col vbn vbc ib_ota ib_cmp ib_ramp vcol#branch vdd#branch vm_ota#branch vm_cmp#branch vm_ramp#branch iiref#branch
dc vcol 0.2 1.0 0.005
let icol = -vcol#branch
meas dc i_030 find icol at=0.30
meas dc i_055 find icol at=0.55
meas dc i_060 find icol at=0.60
meas dc i_065 find icol at=0.65
let current_ua = i_060*1e6
let current_030_ua = i_030*1e6
let rout_mohm = 0.1/(i_065 - i_055)/1e6
echo "current_ua = $&current_ua"
echo "current_030_ua = $&current_030_ua"
echo "rout_mohm = $&rout_mohm"
op
let vdd_ua = -vdd#branch*1e6
let ib_ota_ua = vm_ota#branch*1e6
let ib_cmp_ua = vm_cmp#branch*1e6
let ib_ramp_ua = vm_ramp#branch*1e6
let bias_own_ua = vdd_ua - 5 - ib_ota_ua - ib_cmp_ua - ib_ramp_ua
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_ramp_ua = $&ib_ramp_ua"
echo "bias_own_ua = $&bias_own_ua"
print v(vbn) v(vbc) v(ib_ota) v(ib_cmp) v(ib_ramp)
.endc
.end
