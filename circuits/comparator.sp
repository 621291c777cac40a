.subckt comparator inp inn clk az q qb ib vdd vss

* BIAS
xmb ib ib vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; 5 uA diode, long for mirror accuracy
xmt tail ib vss vss sg13_lv_nmos w=4u l=1u m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; twice the diode, wide to keep headroom at ss

* INPUT COUPLING
xcca ga inp cap_cmim w=14u l=14u  ; Cc 300 fF, top plate on the gate side
xccb gb inn cap_cmim w=14u l=14u  ; Cc 300 fF

* AUTO-ZERO SWITCHES
xiaz azb az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; minimum inverter
xiazp azb az vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; minimum inverter
xsa oa azb ga vdd sg13_lv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; PMOS passes the 1 V operating point, long because at Vgs = 0 a short one leaks off Cc at ff and 85 C
xsb ob azb gb vdd sg13_lv_pmos w=1u l=0.4u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; matches xsa

* PREAMPLIFIER
xm1 oa ga tail vss sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  ; weak inversion for gm per uA, long for low gds and 1/f noise
xm2 ob gb tail vss sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  ; matches xm1
xra vdd oa vss rppd w=0.5u l=110u  ; load sets gain near 5
xrb vdd ob vss rppd w=0.5u l=110u  ; matches xra
xcoa oa vss cap_cmim w=5u l=5u  ; output pole near 50 MHz, and it soaks up the latch kickback
xcob ob vss cap_cmim w=5u l=5u  ; matches xcoa

* STRONGARM LATCH
xl0 sx clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; clocked tail
xl1 n1 ob sx vss sg13_lv_nmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; kept small, because a larger pair kicks the preamplifier output above vdd at ff and 85 C
xl2 n2 oa sx vss sg13_lv_nmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; matches xl1
xl3 sm sp n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; regeneration
xl4 sp sm n2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; regeneration
xl5 sm sp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; regeneration
xl6 sp sm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; regeneration
xl7 sm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; reset, 5 ns is ample
xl8 sp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; reset
xl9 n1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; reset of the inner node against memory
xl10 n2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; reset of the inner node

* OUTPUT INVERTERS
* The latch nodes drive only these equal inverters, because an SR latch hung directly on them
* loads each side by its stored state and gives the decision hysteresis.
xim sets sm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; small load on the latch
ximp sets sm vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; weak pull-up keeps the threshold low against glitches
xip resets sp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches xim
xipp resets sp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches ximp

* SR LATCH
xqn1 q resets vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; NOR pull-down
xqn2 q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; NOR pull-down
xqp1 qy resets vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; stacked pull-up
xqp2 q qb qy vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; stacked pull-up
xbn1 qb sets vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; NOR pull-down
xbn2 qb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; NOR pull-down
xbp1 qby sets vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; stacked pull-up
xbp2 qb q qby vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; stacked pull-up

* WIRE LOADS
xwga ga vss cparasitic c=2f
xwgb gb vss cparasitic c=2f
xwoa oa vss cparasitic c=3f
xwob ob vss cparasitic c=3f
xwsm sm vss cparasitic c=1f
xwsp sp vss cparasitic c=1f
xwq q vss cparasitic c=2f
xwqb qb vss cparasitic c=2f
.ends comparator
