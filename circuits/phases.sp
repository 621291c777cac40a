* kahcds switch drivers: non-overlap and drive for every switch group

.subckt phases_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xmn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
.ends phases_inv

.subckt phases_nand a b y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ equal rise to the inverter
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmna y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.2p ps=2.58u pd=1.4u     $ two in series, twice the width
xmnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.29p ps=1.4u pd=2.58u
.ends phases_nand

.subckt phases_nor a b y vdd vss
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.4p ps=4.58u pd=2.4u   $ two in series, twice the width
xmpb y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.58p ps=2.4u pd=4.58u
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends phases_nor

* DELAY LINE
* Four slow stages give a tap at about 0.6 ns and one at about 1.2 ns.
.subckt phases_delay a half full vdd vss
xd1 a n1 vdd vss phases_inv wn=0.3u wp=0.6u l=0.5u        $ long channel sets the stage delay
xc1 n1 vss cap_cmim w=1.8u l=1.8u                         $ about 5 fF of stage load
xd2 n1 half vdd vss phases_inv wn=0.3u wp=0.6u l=0.5u
xc2 half vss cap_cmim w=1.8u l=1.8u
xd3 half n3 vdd vss phases_inv wn=0.3u wp=0.6u l=0.5u
xc3 n3 vss cap_cmim w=1.8u l=1.8u
xd4 n3 full vdd vss phases_inv wn=0.3u wp=0.6u l=0.5u
xc4 full vss cap_cmim w=1.8u l=1.8u
.ends phases_delay

* NON-OVERLAP GATE
* Every output closes at the late tap. Outputs ending in e open at the edge
* itself and the others at the half tap, so right plates open first. The n
* outputs are the same for the complement of x. Unused outputs are left out.
.subckt phases_gate x e l lb ne nl nlb vdd vss early=1 late=1 nearly=0 nlate=0
xdl x half full vdd vss phases_delay
.if (early)
xe1 x full pe vdd vss phases_nand
xe2 pe e vdd vss phases_inv wn=1u wp=2u                   $ drives NMOS switch gates and wiring
.endif
.if (late)
xl1 half full lb vdd vss phases_nand                      $ its own output is the complement
xl2 lb l vdd vss phases_inv wn=1u wp=2u                   $ drives transmission gates
.endif
.if (nearly)
xn1 x full ne vdd vss phases_nor                          $ drives small NMOS gates directly
.endif
.if (nlate)
xm1 half full nl vdd vss phases_nor
xm2 nl nlb vdd vss phases_inv wn=1u wp=2u
.endif
.ends phases_gate

.subckt phases_buf a y vdd vss
xb1 a n1 vdd vss phases_inv
xb2 n1 y vdd vss phases_inv wn=1u wp=2u
.ends phases_buf

* TOP
.subckt phases lsa lta lsb ltb lrt lrp lxt lxp lyt lyc lyu lcr lc0 lc0o lc1 laz lfire lrr lrun
+ lt6 lt5 lt4 lt3 lt2 lt1 lt0
+ sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b
+ x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b
+ az cclk rrst rrun t6 t5 t4 t3 t2 t1 t0 vdd vss

* input capacitors
xga lsa sae sa sa_b nc_a1 nc_a2 nc_a3 vdd vss phases_gate
xgta lta tae ta ta_b nc_a4 nc_a5 nc_a6 vdd vss phases_gate
xgb lsb sbe sb sb_b nc_b1 nc_b2 nc_b3 vdd vss phases_gate
xgtb ltb tbe tb tb_b nc_b4 nc_b5 nc_b6 vdd vss phases_gate

* reference, step and flip capacitors
xgrt lrt r1e nc_r1 nc_r2 r0e nc_r3 nc_r4 vdd vss phases_gate late=0 nearly=1
xgrp lrp nc_r5 rp rp_b nc_r6 rn rn_b vdd vss phases_gate early=0 nlate=1
xgxt lxt x1e nc_x1 nc_x2 x0e nc_x3 nc_x4 vdd vss phases_gate late=0 nearly=1
xgxp lxp nc_x5 xp xp_b nc_x6 xn xn_b vdd vss phases_gate early=0 nlate=1
xgyt lyt y1e nc_y1 nc_y2 y0e nc_y3 nc_y4 vdd vss phases_gate late=0 nearly=1
xgyc lyc nc_y5 yc yc_b nc_y6 nc_y7 nc_y8 vdd vss phases_gate early=0
xgyu lyu nc_y9 yu yu_b nc_y10 nc_y11 nc_y12 vdd vss phases_gate early=0

* feedback capacitor
xgcr lcr cre cu cu_b nc_c1 nc_c2 nc_c3 vdd vss phases_gate
xgc0 lc0 nc_c4 c0 nc_c5 nc_c6 nc_c7 nc_c8 vdd vss phases_gate early=0
xgco lc0o nc_c9 c0o c0o_b nc_c10 nc_c11 nc_c12 vdd vss phases_gate early=0
xgc1 lc1 nc_c13 c1 c1_b nc_c14 nc_c15 nc_c16 vdd vss phases_gate early=0

* comparator and ramp
xbaz laz az vdd vss phases_buf
xbfi lfire cclk vdd vss phases_buf
xbrr lrr rrst vdd vss phases_buf
xbrn lrun rrun vdd vss phases_buf
xbt6 lt6 t6 vdd vss phases_buf
xbt5 lt5 t5 vdd vss phases_buf
xbt4 lt4 t4 vdd vss phases_buf
xbt3 lt3 t3 vdd vss phases_buf
xbt2 lt2 t2 vdd vss phases_buf
xbt1 lt1 t1 vdd vss phases_buf
xbt0 lt0 t0 vdd vss phases_buf

* wiring to the switches
xw1 sae vss cparasitic c=5f
xw2 tae vss cparasitic c=5f
xw3 sbe vss cparasitic c=5f
xw4 tbe vss cparasitic c=5f
xw5 r0e vss cparasitic c=5f
xw6 r1e vss cparasitic c=5f
xw7 cclk vss cparasitic c=10f
xw8 rrun vss cparasitic c=10f
.ends phases
