* Capacitors and switches of the integrator. The OTA is a separate cell, so the loop benches can
* open the loop between vg and the OTA input.
.subckt integrator_network col vz vrefp vrefn vcm vu0 out vg sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b vdd vss

* CAPACITORS
* Top plates (PLUS) face the virtual ground, where their smaller parasitic matters. Every capacitor
* but Cx is made of 125 fF units, drawn one by one in a common-centroid array. The dummies around
* it have both plates on vss and are not listed here.
xcsa1 sa_r sa_l cap_cmim w=9.075u l=9.075u                      $ Cs_A 250 fF, g = 1/4
xcsa2 sa_r sa_l cap_cmim w=9.075u l=9.075u
xcsb1 sb_r sb_l cap_cmim w=9.075u l=9.075u                      $ Cs_B 250 fF
xcsb2 sb_r sb_l cap_cmim w=9.075u l=9.075u
xcr1 r_r r_l cap_cmim w=9.075u l=9.075u                         $ Cr 250 fF, one reference step 125 mV
xcr2 r_r r_l cap_cmim w=9.075u l=9.075u
xcx x_r x_l cap_cmim w=1.4u l=1.4u                              $ Cx 3.2 fF, with the 1 fF of its drawn wiring a 2 mV step
xcf1 f_t f_b cap_cmim w=9.075u l=9.075u                         $ Cf 1 pF
xcf2 f_t f_b cap_cmim w=9.075u l=9.075u
xcf3 f_t f_b cap_cmim w=9.075u l=9.075u
xcf4 f_t f_b cap_cmim w=9.075u l=9.075u
xcf5 f_t f_b cap_cmim w=9.075u l=9.075u
xcf6 f_t f_b cap_cmim w=9.075u l=9.075u
xcf7 f_t f_b cap_cmim w=9.075u l=9.075u
xcf8 f_t f_b cap_cmim w=9.075u l=9.075u
xcy1 y_r y_l cap_cmim w=9.075u l=9.075u                         $ Cy 2 pF
xcy2 y_r y_l cap_cmim w=9.075u l=9.075u
xcy3 y_r y_l cap_cmim w=9.075u l=9.075u
xcy4 y_r y_l cap_cmim w=9.075u l=9.075u
xcy5 y_r y_l cap_cmim w=9.075u l=9.075u
xcy6 y_r y_l cap_cmim w=9.075u l=9.075u
xcy7 y_r y_l cap_cmim w=9.075u l=9.075u
xcy8 y_r y_l cap_cmim w=9.075u l=9.075u
xcy9 y_r y_l cap_cmim w=9.075u l=9.075u
xcy10 y_r y_l cap_cmim w=9.075u l=9.075u
xcy11 y_r y_l cap_cmim w=9.075u l=9.075u
xcy12 y_r y_l cap_cmim w=9.075u l=9.075u
xcy13 y_r y_l cap_cmim w=9.075u l=9.075u
xcy14 y_r y_l cap_cmim w=9.075u l=9.075u
xcy15 y_r y_l cap_cmim w=9.075u l=9.075u
xcy16 y_r y_l cap_cmim w=9.075u l=9.075u

* CS_A SWITCHES
xmsan sa_l sa col vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u               $ column range to 0.85 V, long nmos for its lower threshold
xmsap sa_l sa_b col vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ pmos half
xmsae sa_r sae vcm vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u             $ sampling switch at vcm, full gate drive
xmtan sa_l ta vz vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u               $ vz near 0.35 V, the nmos does the work
xmtap sa_l ta_b vz vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u             $ pmos half
xmtae sa_r tae vg vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u              $ transfer switch at vg, kept small for charge

* CS_B SWITCHES
xmsbn sb_l sb col vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u               $ same as Cs_A
xmsbp sb_l sb_b col vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ pmos half
xmsbe sb_r sbe vcm vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u             $ same as Cs_A
xmtbn sb_l tb vz vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u               $ same as Cs_A
xmtbp sb_l tb_b vz vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u             $ pmos half
xmtbe sb_r tbe vg vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u              $ same as Cs_A

* CR SWITCHES
xmr0e r_r r0e vcm vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u              $ right plate at vcm in phi1
xmr1e r_r r1e vg vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u               $ right plate at vg in every transfer
xmrpn r_l rp vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u             $ 0.85 V, the pmos does the work, fast so the step is not delayed
xmrpp r_l rp_b vrefp vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.6u pd=12.6u           $ pmos half
xmrnn r_l rn vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u             $ 0.35 V, the nmos does the work
xmrnp r_l rn_b vrefn vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u           $ pmos half

* CX SWITCHES
xmx0e x_r x0e vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ 4 fF needs no more
xmx1e x_r x1e vg vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u           $ 4 fF needs no more
xmxpn x_l xp vrefp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u         $ 4 fF needs no more
xmxpp x_l xp_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u       $ pmos half
xmxnn x_l xn vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u         $ 4 fF needs no more
xmxnp x_l xn_b vrefn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u       $ pmos half

* CY SWITCHES
xmy0e y_r y0e vcm vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u              $ in series with yu while Cy precharges, same size as y1e
xmy1e y_r y1e vg vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u               $ 2 pF onto vg, settled well inside the 60 ns before it opens
xmyun y_l yu out vss sg13_lv_nmos w=8u l=0.3u as=2.32p ad=2.32p ps=16.6u pd=16.6u                $ about 1 kohm at 0.55 V at ss_cold; out with Cy on it is still 1 mV off 40 ns after c0o closes at 1.08 V
xmyup y_l yu_b out vdd sg13_lv_pmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.6u pd=24.6u            $ pmos half, carries u0 above 0.6 V
xmycn y_l yc vcm vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.6u pd=16.6u               $ vcm, the nmos does the work, 2 pF in a few ns
xmycp y_l yc_b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u             $ pmos half

* CF, RESET AND FLIP SWITCHES
* Every switch on the top plate f_t is small. Its parasitic and the channel charge of c0o, which
* follows u, set the flip's gain error.
xmcre out cre vg vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u               $ unity-gain reset, out near 0.35 V
xmcun f_t cu vu0 vss sg13_lv_nmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u            $ top plate, small, has the whole reset slot
xmcup f_t cu_b vu0 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u         $ pmos half
xmc0 f_b c0 vg vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.6u pd=16.6u                 $ bottom plate, inside the loop, wide, f_b's parasitic costs no flip gain
xmc0on f_t c0o out vss sg13_lv_nmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u              $ top plate inside the loop, sized between phase margin and flip error
xmc0op f_t c0o_b out vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.38p ps=5.16u pd=2.76u     $ pmos half, two fingers with f_t on the inner drain
xmc1t f_t c1 vg vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.38p ps=5.16u pd=2.76u       $ top plate to vg after the flip, two fingers with f_t on the inner drain
xmc1n f_b c1 out vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u                $ bottom plate to out after the flip, wide
xmc1p f_b c1_b out vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.6u pd=16.6u             $ pmos half
* The flip leaves the charge of c0 and y0e on vg when they open. This dummy, on from the flip
* to the next reset, takes about that charge back off vg.
xmc1d vg c1 vg vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u                  $ both ends on vg, half of c0's width

.ends integrator_network
