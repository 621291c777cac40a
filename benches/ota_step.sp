ota_step: integrator transfer of one reference step, then a flip
* The transfer runs 50 ns instead of 20 ns so that the final value is known. Cs_A transfers
* col = vz (no charge) while Cr steps from vrefn to vrefp. Cs_B then moves w by 50 mV, and
* the flip with Cy follows.

.include circuits/integrator.sp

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
vcol col0 0 pwl(0 0.35 131n 0.35 133n 0.55)
rcol col0 col 5k
xccol col 0 cparasitic c=2p
iref vdd ib 10u

* INTEGRATOR
xint col vz vrefp vrefn vcm vu0 out sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b ib vdd 0 integrator

* LOAD
* comparator coupling cap with its far plate held by the preamplifier in auto-zero
xcc out cin cap_cmim w=14.1u l=14.1u
vcin cin0 0 0.5
rcin cin0 cin 2k
xwout out 0 cparasitic c=20f

* CONTROLS
vc_sa c_sa 0 pwl(0n {vdd} 80n {vdd} 80.1n 0 131n 0 131.1n {vdd})
rc_sa c_sa sa 100
vc_sa_b c_sa_b 0 pwl(0n 0 80n 0 80.1n {vdd} 131n {vdd} 131.1n 0)
rc_sa_b c_sa_b sa_b 100
vc_sae c_sae 0 pwl(0n {vdd} 79.6n {vdd} 79.7n 0 131n 0 131.1n {vdd})
rc_sae c_sae sae 100
vc_ta c_ta 0 pwl(0n 0 81n 0 81.1n {vdd} 130n {vdd} 130.1n 0)
rc_ta c_ta ta 100
vc_ta_b c_ta_b 0 pwl(0n {vdd} 81n {vdd} 81.1n 0 130n 0 130.1n {vdd})
rc_ta_b c_ta_b ta_b 100
vc_tae c_tae 0 pwl(0n 0 81n 0 81.1n {vdd} 129.6n {vdd} 129.7n 0)
rc_tae c_tae tae 100
vc_sb c_sb 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 181n 0 181.1n {vdd})
rc_sb c_sb sb 100
vc_sb_b c_sb_b 0 pwl(0n 0 150n 0 150.1n {vdd} 181n {vdd} 181.1n 0)
rc_sb_b c_sb_b sb_b 100
vc_sbe c_sbe 0 pwl(0n {vdd} 149.6n {vdd} 149.7n 0 181n 0 181.1n {vdd})
rc_sbe c_sbe sbe 100
vc_tb c_tb 0 pwl(0n 0 151n 0 151.1n {vdd} 180n {vdd} 180.1n 0)
rc_tb c_tb tb 100
vc_tb_b c_tb_b 0 pwl(0n {vdd} 151n {vdd} 151.1n 0 180n 0 180.1n {vdd})
rc_tb_b c_tb_b tb_b 100
vc_tbe c_tbe 0 pwl(0n 0 151n 0 151.1n {vdd} 179.6n {vdd} 179.7n 0)
rc_tbe c_tbe tbe 100
vc_r0e c_r0e 0 pwl(0n {vdd} 79.6n {vdd} 79.7n 0 131n 0 131.1n {vdd} 149.6n {vdd} 149.7n 0 181n 0 181.1n {vdd})
rc_r0e c_r0e r0e 100
vc_r1e c_r1e 0 pwl(0n 0 81n 0 81.1n {vdd} 129.6n {vdd} 129.7n 0 151n 0 151.1n {vdd} 179.6n {vdd} 179.7n 0)
rc_r1e c_r1e r1e 100
vc_rp c_rp 0 pwl(0n 0 81n 0 81.1n {vdd} 130n {vdd} 130.1n 0)
rc_rp c_rp rp 100
vc_rp_b c_rp_b 0 pwl(0n {vdd} 81n {vdd} 81.1n 0 130n 0 130.1n {vdd})
rc_rp_b c_rp_b rp_b 100
vc_rn c_rn 0 pwl(0n {vdd} 80n {vdd} 80.1n 0 131n 0 131.1n {vdd})
rc_rn c_rn rn 100
vc_rn_b c_rn_b 0 pwl(0n 0 80n 0 80.1n {vdd} 131n {vdd} 131.1n 0)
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
vc_y0e c_y0e 0 pwl(0n {vdd} 179.6n {vdd} 179.7n 0)
rc_y0e c_y0e y0e 100
vc_y1e c_y1e 0 pwl(0n 0 181n 0 181.1n {vdd})
rc_y1e c_y1e y1e 100
vc_yu c_yu 0 pwl(0n {vdd} 180n {vdd} 180.1n 0)
rc_yu c_yu yu 100
vc_yu_b c_yu_b 0 pwl(0n 0 180n 0 180.1n {vdd})
rc_yu_b c_yu_b yu_b 100
vc_yc c_yc 0 pwl(0n 0 181n 0 181.1n {vdd})
rc_yc c_yc yc 100
vc_yc_b c_yc_b 0 pwl(0n {vdd} 181n {vdd} 181.1n 0)
rc_yc_b c_yc_b yc_b 100
vc_cre c_cre 0 pwl(0n {vdd} 59.6n {vdd} 59.7n 0)
rc_cre c_cre cre 100
vc_cu c_cu 0 pwl(0n {vdd} 60n {vdd} 60.1n 0)
rc_cu c_cu cu 100
vc_cu_b c_cu_b 0 pwl(0n 0 60n 0 60.1n {vdd})
rc_cu_b c_cu_b cu_b 100
vc_c0 c_c0 0 pwl(0n {vdd} 180n {vdd} 180.1n 0)
rc_c0 c_c0 c0 100
vc_c0o c_c0o 0 pwl(0n 0 61n 0 61.1n {vdd} 180n {vdd} 180.1n 0)
rc_c0o c_c0o c0o 100
vc_c0o_b c_c0o_b 0 pwl(0n {vdd} 61n {vdd} 61.1n 0 180n 0 180.1n {vdd})
rc_c0o_b c_c0o_b c0o_b 100
vc_c1 c_c1 0 pwl(0n 0 181n 0 181.1n {vdd})
rc_c1 c_c1 c1 100
vc_c1_b c_c1_b 0 pwl(0n {vdd} 181n {vdd} 181.1n 0)
rc_c1_b c_c1_b c1_b 100

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out) v(c_r1e)
tran 10p 230n 0 10p
wrdata ota_step.txt v(out)
meas tran u0 find v(out) at=79n
meas tran final find v(out) at=128n
let stepmv = (u0 - final) * 1000
echo "step_mv = $&stepmv"
meas tran ubefore find v(out) at=179n
meas tran uafter find v(out) at=228n
let w = ubefore - u0
let ideal = u0 - w
let errmv = (uafter - ideal) * 1000
let errpct = -100 * (uafter - ideal) / w
let wmv = w * 1000
echo "flip_w_mv = $&wmv"
echo "flip_error_mv = $&errmv"
echo "flip_error_pct = $&errpct"
.endc
.end
