ramp start-up from zero: slope 2 us after the supply edge against the slope at 20 us

* SUPPLY AND REFERENCES
* Every source rises with the supply over 100 ns, and the supply comes through 0.5 Ohm.
vsup vdd_src 0 pwl(0 0 100n {vdd})
rsup vdd_src vdd 0.5
cdec vdd 0 100p
iiref vdd iref pwl(0 0 100n 5u)
riref vdd iref 20meg
vvramp vramp_src 0 pwl(0 0 100n 0.85)
rvramp vramp_src vramp 50
cvramp vramp 0 20p
vvu0 u0_src 0 pwl(0 0 100n 0.55)
rvu0 u0_src u0 50

* BLOCKS
xbias iref ib_ota ib_cmp ib_ramp vbn vbc vdd 0 bias
xramp ramp vramp rst run vdd 0 0 0 0 0 0 ib_ramp vdd 0 ramp
xcmp u0 ramp 0 az q qb ib_cmp vdd 0 comparator
xwr ramp 0 cparasitic c=10f
xlo ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* CONTROLS
* Trim 64. The ramp is held at vramp from power-up, runs for 132 counts at 2 us, is reset
* again and runs at 20 us. The comparator's auto-zero opens 10 ns before each run.
vrst rst 0 pwl(0 0 100n {vdd} 1950n {vdd} 1950.1n 0 3330n 0 3330.1n {vdd} 19950n {vdd} 19950.1n 0)
vrun run 0 pwl(0 0 2000n 0 2000.1n {vdd} 3320n {vdd} 3320.1n 0 20000n 0 20000.1n {vdd} 21320n {vdd} 21320.1n 0)
vaz az 0 pwl(0 0 100n {vdd} 1990n {vdd} 1990.1n 0 3330n 0 3330.1n {vdd} 19990n {vdd} 19990.1n 0)

.control
set num_threads=1
save ramp xramp.gp xramp.vcp
tran 1n 21.4u 0 5n uic
wrdata startup.txt v(ramp) v(xramp.gp) v(xramp.vcp)

* SLOPES
* In mV per 10 ns count, over the 128 counts that start 20 ns after run rises.
meas tran early_a find v(ramp) at=2020n
meas tran early_b find v(ramp) at=3300n
meas tran late_a find v(ramp) at=20020n
meas tran late_b find v(ramp) at=21300n
let slope_2us = (early_a - early_b)/128*1000
let slope_20us = (late_a - late_b)/128*1000
let slope_error_pct = 100*abs(slope_2us/slope_20us - 1)
echo "slope_2us = $&slope_2us"
echo "slope_20us = $&slope_20us"
echo "slope_error_pct = $&slope_error_pct"
.endc
.end
