.subckt colsrc col vbn vbc vss

xn_src  nsrc  vbn  vss  vss  sg13_lv_nmos w=2u l=4u m=16 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; 16 bias units give 20 uA, Vdsat near 0.1 V for the 0.30 V floor
xn_cas  col   vbc  nsrc vss  sg13_lv_nmos w=4u l=2u m=16 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; long cascode, gm/gds about 60

.ends colsrc
