ota_loop: loop gain of the integrator in its transfer phase
* The loop is opened by a series source between the network's virtual ground vgn and the OTA
* input vgo. The capacitive network has no DC path, so a servo from the output through 1 GH sets the
* operating point at out = level and is open at every frequency of interest. The open-loop gain
* out/vgo is taken at 1 Hz with the output at 0.30, 0.55 and 0.80 V.

.include circuits/integrator.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vref_cm vcm 0 0.35
vref_p vrefp 0 0.85
vref_n vrefn 0 0.35
vref_u0 vu0 0 0.55
vz_src vz 0 0.35
vcol col 0 0.55
iref vdd ib 10u

* LOAD
xcc out cin cap_cmim w=14.1u l=14.1u
vcin cin 0 0.5
xwout out 0 cparasitic c=20f

* NETWORK IN THE TRANSFER PHASE
xnet col vz vrefp vrefn vcm vu0 out vgn sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b vdd 0 integrator_network
xota vcm vgo out ib vdd 0 ota
vinj vgo vgn dc 0 ac 1
* The servo is limited to vcm +- 0.1 V. Unlimited, it lets the operating point at 0.80 V settle
* with vgo far below ground and the tail collapsed, a state the integrator never reaches.
.param level=0.55
vlevel level 0 {level}
bservo srv 0 v = v(vcm) + 0.1 * tanh((v(out) - v(level)) / 0.1)
lservo srv vgn 1g

* CONTROLS, CS_A AND CR TRANSFERRING, CS_B SAMPLING, CY'S LEFT PLATE ON VCM
vc_sa sa 0 0
vc_sa_b sa_b 0 {vdd}
vc_sae sae 0 0
vc_ta ta 0 {vdd}
vc_ta_b ta_b 0 0
vc_tae tae 0 {vdd}
vc_sb sb 0 {vdd}
vc_sb_b sb_b 0 0
vc_sbe sbe 0 {vdd}
vc_tb tb 0 0
vc_tb_b tb_b 0 {vdd}
vc_tbe tbe 0 0
vc_r0e r0e 0 0
vc_r1e r1e 0 {vdd}
vc_rp rp 0 {vdd}
vc_rp_b rp_b 0 0
vc_rn rn 0 0
vc_rn_b rn_b 0 {vdd}
vc_x0e x0e 0 {vdd}
vc_x1e x1e 0 0
vc_xp xp 0 0
vc_xp_b xp_b 0 {vdd}
vc_xn xn 0 {vdd}
vc_xn_b xn_b 0 0
vc_y0e y0e 0 {vdd}
vc_y1e y1e 0 0
vc_yu yu 0 0
vc_yu_b yu_b 0 {vdd}
vc_yc yc 0 {vdd}
vc_yc_b yc_b 0 0
vc_cre cre 0 0
vc_cu cu 0 0
vc_cu_b cu_b 0 {vdd}
vc_c0 c0 0 {vdd}
vc_c0o c0o 0 {vdd}
vc_c0o_b c0o_b 0 0
vc_c1 c1 0 0
vc_c1_b c1_b 0 {vdd}
.control
set num_threads=1
op
ac dec 40 10k 3g
let t = -v(vgn)/v(vgo)
let tdb = db(t)
wrdata loop_gain.txt t
meas ac t0 find tdb at=10k
echo "loop_gain_db = $&t0"

* OPEN-LOOP GAIN ACROSS THE OUTPUT RANGE
set least = 1000
foreach level 30 55 80
  alterparam level = 0.$level
  reset
  op
  let outlevel = v(out)
  echo "out_level_0$level = $&outlevel"
  ac lin 1 1 1
  let gain = db(v(out)/v(vgo))
  echo "dc_gain_0$level = $&gain"
  let below = gain lt $least
  if below
    set least = "$&gain"
  end
end
echo "dc_gain_db = $least"
.endc
.end
