ota_step: integrator transfer of one reference step, then a flip
* The transfer runs 50 ns instead of 20 ns so that the final value is known. Cs_A transfers
* col = vz (no charge) while Cr steps from vrefn to vrefp. Cs_B then moves w by about 35 mV, to near -91 mV, and
* the flip with Cy follows. A second run without the reference step flips a w about 125 mV
* higher, so that the flip's gain and offset come apart.

.include circuits/integrator.sp
.include circuits/comparator.sp

.param refon=1

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vref_cm rcm 0 0.35
rref_cm rcm vcm 50
vref_p rp0 0 0.85
rref_p rp0 vrefp 50
vref_n rn0 0 0.35
rref_n rn0 vrefn 50
vref_u0 ru0 0 0.55
rref_u0 ru0 vu0 50
vz_src z0 0 0.35
rz z0 vz 200
* column from a source follower, modelled by its output resistance and line
vcol col0 0 pwl(0 0.35 151n 0.35 153n 0.55)
rcol col0 col 5k
xccol col 0 cparasitic c=2p
iref vdd ib 10u

* INTEGRATOR
xint col vz vrefp vrefn vcm vu0 out sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b ib vdd 0 integrator

* LOAD
* The comparator as in the channel: auto-zero released at 90 ns, latch in reset, ramp held at its
* start.
xcmp out ramp clk az q qb ibc vddc 0 comparator
vclk clk 0 0
vaz az 0 pwl(0n {vdd} 90n {vdd} 90.1n 0)
vramp ramp_src 0 0.85
rramp ramp_src ramp 1k
xcramp ramp 0 cap_cmim w=36.3u l=36.3u
iibc vddc ibc 5u
* its own supply, so that the supply current is the integrator's
vsupc vddc 0 {vdd}
xwout out 0 cparasitic c=20f

* CONTROLS
* Reset 0 to 40 ns, Cy precharge from out 0 to 80 ns, Cs_A and Cr transfer 101 to 150 ns,
* Cs_B transfer 171 to 200 ns, flip at 200 ns, yc at 210 ns, Cy's right plate back to vcm at 260 ns.
vc_sa c_sa 0 pwl(0n {vdd} 100n {vdd} 100.1n 0 151n 0 151.1n {vdd})
rc_sa c_sa sa 100
vc_sa_b c_sa_b 0 pwl(0n 0 100n 0 100.1n {vdd} 151n {vdd} 151.1n 0)
rc_sa_b c_sa_b sa_b 100
vc_sae c_sae 0 pwl(0n {vdd} 99.6n {vdd} 99.7n 0 151n 0 151.1n {vdd})
rc_sae c_sae sae 100
vc_ta c_ta 0 pwl(0n 0 101n 0 101.1n {vdd} 150n {vdd} 150.1n 0)
rc_ta c_ta ta 100
vc_ta_b c_ta_b 0 pwl(0n {vdd} 101n {vdd} 101.1n 0 150n 0 150.1n {vdd})
rc_ta_b c_ta_b ta_b 100
vc_tae c_tae 0 pwl(0n 0 101n 0 101.1n {vdd} 149.6n {vdd} 149.7n 0)
rc_tae c_tae tae 100
vc_sb c_sb 0 pwl(0n {vdd} 170n {vdd} 170.1n 0 201n 0 201.1n {vdd})
rc_sb c_sb sb 100
vc_sb_b c_sb_b 0 pwl(0n 0 170n 0 170.1n {vdd} 201n {vdd} 201.1n 0)
rc_sb_b c_sb_b sb_b 100
vc_sbe c_sbe 0 pwl(0n {vdd} 169.6n {vdd} 169.7n 0 201n 0 201.1n {vdd})
rc_sbe c_sbe sbe 100
vc_tb c_tb 0 pwl(0n 0 171n 0 171.1n {vdd} 200n {vdd} 200.1n 0)
rc_tb c_tb tb 100
vc_tb_b c_tb_b 0 pwl(0n {vdd} 171n {vdd} 171.1n 0 200n 0 200.1n {vdd})
rc_tb_b c_tb_b tb_b 100
vc_tbe c_tbe 0 pwl(0n 0 171n 0 171.1n {vdd} 199.6n {vdd} 199.7n 0)
rc_tbe c_tbe tbe 100
vc_r0e c_r0e 0 pwl(0n {vdd} 99.6n {vdd} 99.7n 0 151n 0 151.1n {vdd} 169.6n {vdd} 169.7n 0 201n 0 201.1n {vdd})
rc_r0e c_r0e r0e 100
vc_r1e c_r1e 0 pwl(0n 0 101n 0 101.1n {vdd} 149.6n {vdd} 149.7n 0 171n 0 171.1n {vdd} 199.6n {vdd} 199.7n 0)
rc_r1e c_r1e r1e 100
* Without the reference step (refon = 0) Cr's left plate stays on vrefn.
vc_rp c_rp 0 pwl(0n 0 101n 0 101.1n {vdd*refon} 150n {vdd*refon} 150.1n 0)
rc_rp c_rp rp 100
vc_rp_b c_rp_b 0 pwl(0n {vdd} 101n {vdd} 101.1n {vdd*(1-refon)} 150n {vdd*(1-refon)} 150.1n {vdd})
rc_rp_b c_rp_b rp_b 100
vc_rn c_rn 0 pwl(0n {vdd} 100n {vdd} 100.1n {vdd*(1-refon)} 151n {vdd*(1-refon)} 151.1n {vdd})
rc_rn c_rn rn 100
vc_rn_b c_rn_b 0 pwl(0n 0 100n 0 100.1n {vdd*refon} 151n {vdd*refon} 151.1n 0)
rc_rn_b c_rn_b rn_b 100
vc_x0e c_x0e 0 pwl(0n {vdd})
rc_x0e c_x0e x0e 100
vc_x1e c_x1e 0 pwl(0n 0)
rc_x1e c_x1e x1e 100
vc_xp c_xp 0 pwl(0n 0)
rc_xp c_xp xp 100
vc_xp_b c_xp_b 0 pwl(0n {vdd})
rc_xp_b c_xp_b xp_b 100
vc_xn c_xn 0 pwl(0n {vdd})
rc_xn c_xn xn 100
vc_xn_b c_xn_b 0 pwl(0n 0)
rc_xn_b c_xn_b xn_b 100
vc_y0e c_y0e 0 pwl(0n {vdd} 199.6n {vdd} 199.7n 0 261n 0 261.1n {vdd})
rc_y0e c_y0e y0e 100
vc_y1e c_y1e 0 pwl(0n 0 201n 0 201.1n {vdd} 259.6n {vdd} 259.7n 0)
rc_y1e c_y1e y1e 100
vc_yu c_yu 0 pwl(0n {vdd} 80n {vdd} 80.1n 0)
rc_yu c_yu yu 100
vc_yu_b c_yu_b 0 pwl(0n 0 80n 0 80.1n {vdd})
rc_yu_b c_yu_b yu_b 100
vc_yc c_yc 0 pwl(0n 0 211n 0 211.1n {vdd})
rc_yc c_yc yc 100
vc_yc_b c_yc_b 0 pwl(0n {vdd} 211n {vdd} 211.1n 0)
rc_yc_b c_yc_b yc_b 100
vc_cre c_cre 0 pwl(0n {vdd} 39.6n {vdd} 39.7n 0)
rc_cre c_cre cre 100
vc_cu c_cu 0 pwl(0n {vdd} 40n {vdd} 40.1n 0)
rc_cu c_cu cu 100
vc_cu_b c_cu_b 0 pwl(0n 0 40n 0 40.1n {vdd})
rc_cu_b c_cu_b cu_b 100
vc_c0 c_c0 0 pwl(0n {vdd} 200n {vdd} 200.1n 0)
rc_c0 c_c0 c0 100
vc_c0o c_c0o 0 pwl(0n 0 41n 0 41.1n {vdd} 200n {vdd} 200.1n 0)
rc_c0o c_c0o c0o 100
vc_c0o_b c_c0o_b 0 pwl(0n {vdd} 41n {vdd} 41.1n 0 200n 0 200.1n {vdd})
rc_c0o_b c_c0o_b c0o_b 100
vc_c1 c_c1 0 pwl(0n 0 201n 0 201.1n {vdd})
rc_c1 c_c1 c1 100
vc_c1_b c_c1_b 0 pwl(0n {vdd} 201n {vdd} 201.1n 0)
rc_c1_b c_c1_b c1_b 100

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out) v(xint.vg) v(vcm) i(vsup)
tran 10p 300n 0 50p
wrdata ota_step.txt v(out)

* OFFSET AND CURRENT
meas tran vgreset find v(xint.vg) at=39n
meas tran vcmreset find v(vcm) at=39n
let offsetmv = (vgreset - vcmreset) * 1000
echo "ota_offset_mv = $&offsetmv"
let isup = -i(vsup)
meas tran isupavg avg isup from=90n to=99n
let currentua = isupavg * 1e6
echo "ota_current_ua = $&currentua"

* REFERENCE STEP
meas tran u0 find v(out) at=99n
meas tran final find v(out) at=148n
let stepmv = (u0 - final) * 1000
echo "step_mv = $&stepmv"

* FLIP AGAINST 2 U0 - U
meas tran ubefore find v(out) at=199n
meas tran uafter find v(out) at=295n
let w = ubefore - u0
let ideal = u0 - w
let errmv = (uafter - ideal) * 1000
let errpct = -100 * (uafter - ideal) / w
let wmv = w * 1000
echo "flip_w_mv = $&wmv"
echo "flip_error_mv = $&errmv"
echo "flip_error_pct = $&errpct"
let after = uafter - u0
set first_w = "$&w"
set first_after = "$&after"

* SECOND FLIP
alterparam refon=0
reset
tran 10p 300n 0 50p
meas tran u0 find v(out) at=99n
meas tran ubefore find v(out) at=199n
meas tran uafter find v(out) at=295n
let second_w = ubefore - u0
let second_after = uafter - u0
let gain = -(second_after - ($first_after)) / (second_w - ($first_w))
let gainpct = 100 * (gain - 1)
let offsetflipmv = 1000 * (($first_after) + gain * ($first_w))
let w2mv = second_w * 1000
echo "flip2_w_mv = $&w2mv"
echo "flip_gain_error_pct = $&gainpct"
echo "flip_offset_mv = $&offsetflipmv"
.endc
.end
