* switched-capacitor integrator around the folded-cascode OTA

.subckt integrator col vz vrefp vrefn vcm vu0 out sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b ib vdd vss
xnet col vz vrefp vrefn vcm vu0 out vg sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b vdd vss integrator_network
xota vcm vg out ib vdd vss ota
.ends integrator
