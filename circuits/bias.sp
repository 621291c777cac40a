.subckt bias iref ib_ota ib_cmp ib_ramp vbn vbc vdd vss

* INPUT DIODE
* Low-voltage cascode diode of 4 column-source units at 1.25 uA each, so its bottom device sits at
* the same Vds as the column source's.
xn_in   nin   iref  vss  vss  sg13_lv_nmos w=2u l=4u m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; column-source unit, moderate inversion for output resistance
xn_inc  iref  vbc   nin  vss  sg13_lv_nmos w=4u l=2u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; cascode unit of colsrc

* Feed resistor keeps the column's kick off the input diode; no DC current flows in it.
xr_vbn  iref  vbn   vss  rppd w=0.5u l=4u                                                       ; a few kOhm, with the colsrc gates a pole far above any kick

* PMOS REFERENCE
xn_p    npc   iref  vss  vss  sg13_lv_nmos w=2u l=4u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; one unit, 1.25 uA
xn_pcas pgate vbc   npc  vss  sg13_lv_nmos w=4u l=2u m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; cascode so the copy matches the input diode
xp_ref  pref  pgate vdd  vdd  sg13_lv_pmos w=4u l=1u m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; PMOS unit, 1.25 uA near weak inversion for headroom
xp_refc pgate pcas  pref vdd  sg13_lv_pmos w=4u l=0.5u m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; PMOS cascode unit

* CASCODE BIASES
* Both come from the uncascoded branch below, which needs neither bias to conduct, so the
* cascoded mirrors cannot rest in an all-off state.
xn_pc   pcas  iref  vss  vss  sg13_lv_nmos w=2u l=4u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; about 1.4 uA, CLM is harmless here
xp_cas  pcas  pcas  vdd  vdd  sg13_lv_pmos w=1u l=2u m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; W/L 1/2 puts pcas a Vdsat plus a Vsg below vdd
xp_vbc  vbc   pcas  vdd  vdd  sg13_lv_pmos w=1u l=2u m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; copy of the cascode diode feeds vbc
xn_cas  vbc   vbc   vss  vss  sg13_lv_nmos w=0.5u l=4u m=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u ; W/L 1/8 leaves the bottom devices about 0.2 V of Vds

* OUTPUTS
xp_ota  nota  pgate vdd  vdd  sg13_lv_pmos w=4u l=1u m=8 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 10 uA, 8 units
xp_otac ib_ota pcas nota vdd  sg13_lv_pmos w=4u l=0.5u m=8 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xp_cmp  ncmp  pgate vdd  vdd  sg13_lv_pmos w=4u l=1u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 5 uA, 4 units
xp_cmpc ib_cmp pcas ncmp vdd  sg13_lv_pmos w=4u l=0.5u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xp_rmp  nrmp  pgate vdd  vdd  sg13_lv_pmos w=4u l=1u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 5 uA, 4 units
xp_rmpc ib_ramp pcas nrmp vdd sg13_lv_pmos w=4u l=0.5u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends bias
