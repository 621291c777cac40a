* DAC UNITS
* Binary groups of separate devices, so that every bit unit draws its own mismatch. With m, the
* kit draws one width error for the whole group.
.subckt ramp_units1 d g s
xp d g s s sg13_lv_pmos w=0.6u l=16u as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; four times the area of the fixed unit
.ends ramp_units1

.subckt ramp_units2 d g s
xa d g s ramp_units1
xb d g s ramp_units1
.ends ramp_units2

.subckt ramp_units4 d g s
xa d g s ramp_units2
xb d g s ramp_units2
.ends ramp_units4

.subckt ramp_units8 d g s
xa d g s ramp_units4
xb d g s ramp_units4
.ends ramp_units8

.subckt ramp_units16 d g s
xa d g s ramp_units8
xb d g s ramp_units8
.ends ramp_units16

.subckt ramp_units32 d g s
xa d g s ramp_units16
xb d g s ramp_units16
.ends ramp_units32

.subckt ramp_units64 d g s
xa d g s ramp_units32
xb d g s ramp_units32
.ends ramp_units64

.subckt ramp out vramp rst run t6 t5 t4 t3 t2 t1 t0 ib vdd vss

* LOCAL COMPLEMENTS
xp_ir   rstb  rst  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u ; minimum inverter
xn_ir   rstb  rst  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_iu   runb  run  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_iu   runb  run  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i6   t6b   t6   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i6   t6b   t6   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i5   t5b   t5   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i5   t5b   t5   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i4   t4b   t4   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i4   t4b   t4   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i3   t3b   t3   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i3   t3b   t3   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i2   t2b   t2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i2   t2b   t2   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i1   t1b   t1   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i1   t1b   t1   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_i0   t0b   t0   vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn_i0   t0b   t0   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* INPUT DIODE
* Stacked diodes: the upper one sets the cascode gate, so every NMOS copy below sits at the
* input's Vds without a separate cascode bias.
xn_inc  ib    ib    ngin vss sg13_lv_nmos w=1u l=1u m=65 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 65 cascode units, 77 nA each
xn_in   ngin  ngin  vss  vss sg13_lv_nmos w=1u l=4u m=65 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 65 units put I0 near 199 nA, for 2.0 pF plus the comparator's 37 fF

* DAC REFERENCE
* The DAC is PMOS because a 0.7 nA NMOS unit sits below its own Vgs = 0 leakage at ff, 85 C
* (1.3 nA for 0.3/8 um); the PMOS unit leaks 12 pA there.
* The reference units feed four NMOS input units, so nk sits at ngin when they carry 308 nA, and
* the gate amplifier drives gp until they do. The loop puts the reference's noise on every DAC unit
* times I0/Iref, so the reference carries 1.6 times I0 rather than 0.4 times. A diode on gp
* charged its 3 to 5 pF from the 79 nA alone and took 19 us from power-up.
* The reference and fixed units use m, which keeps the channel's transients fast. Their shared
* width draw only moves I0, which the trim takes up, and it overstates I0's spread across mismatch.
xp_ru   nr    gp    vdd  vdd sg13_lv_pmos w=0.3u l=8u m=512 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 512 units carry 308 nA
xp_rc   nk    vcp   nr   vdd sg13_lv_pmos w=0.3u l=0.3u m=512 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; cascode unit, keeps gp's swing off nk
xn_k1   nk    nk    vss  vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; four input units, at ngin for 308 nA
xn_k2   nk    nk    vss  vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_k3   nk    nk    vss  vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_k4   nk    nk    vss  vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* GATE AMPLIFIER
* Symmetric OTA with gp as its only high-impedance node, so gp's capacitance is the dominant
* pole. The reference units' gate-drain feedthrough adds a right-half-plane zero a few MHz up,
* which keeps the crossover near 1 MHz. Input units of lower gm/I would cut the OTA's noise on
* the DAC but raise the loop gain, and gp then rings past the 2 us start.
xp_t    nt    vcp   vdd  vdd sg13_lv_pmos w=3u l=1u as=0.87p ad=0.87p ps=6.58u pd=6.58u       ; 1.5 uA tail, 1.5 times xp_b
xp_a1   d1    nk    nt   vdd sg13_lv_pmos w=6u l=1.5u as=1.74p ad=1.74p ps=12.6u pd=12.6u     ; PMOS pair for the 0.13 to 0.3 V input level, area for its offset against I0
xp_a2   d2    ngin  nt   vdd sg13_lv_pmos w=6u l=1.5u as=1.74p ad=1.74p ps=12.6u pd=12.6u
xn_d1   d1    d1    vss  vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_d2   d2    d2    vss  vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn_o1   gp    d1    vss  vss sg13_lv_nmos w=1u l=4u m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; gain 2, 3 uA of slew
xn_m2   m2    d2    vss  vss sg13_lv_nmos w=1u l=4u m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_m2   m2    m2    vdd  vdd sg13_lv_pmos w=16u l=2u as=4.64p ad=4.64p ps=32.58u pd=32.58u
xp_o2   gp    m2    vdd  vdd sg13_lv_pmos w=16u l=2u as=4.64p ad=4.64p ps=32.58u pd=32.58u    ; wide for 0.15 V of Vsd at ff, 85 C, where offset moves I0

* CASCODE BIAS
* vcp sits one diode below vdd, which leaves the units 0.16 to 0.27 V of Vsd at the corners.
xn_bc   vcp   ib    nb   vss sg13_lv_nmos w=1u l=1u m=13 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; 13 units, 1.0 uA
xn_b    nb    ngin  vss  vss sg13_lv_nmos w=1u l=4u m=13 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_b    vcp   vcp   vdd  vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u          ; W/L 2 at 1 uA

* TRIM CELLS
* Each cell always conducts and is steered to the summing node or dumped to vss, so no cell
* turns off and off-state leakage never adds to the ramp current. The bit units have four times
* the area of the fixed and reference units, so that each bit stays within half a step across
* mismatch. The fixed cell only sets I0 and keeps the small unit, which halves gp's capacitance.
xp_uf   cf1   gp    vdd  vdd sg13_lv_pmos w=0.3u l=8u m=254 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; fixed 0.8 I0, 254 units
xp_cf   sum   vcp   cf1  vdd sg13_lv_pmos w=0.3u l=0.3u m=254 as=0.087p ad=0.087p ps=1.18u pd=1.18u

xu6     c61   gp    vdd  ramp_units64 ; 64 units
xp_c6   c6    vcp   c61  vdd sg13_lv_pmos w=0.3u l=0.3u m=64 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s6   sum   t6b   c6    vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; steering pair, low Vsd at nA currents
xp_d6   vss   t6    c6    vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

xu5     c51   gp    vdd  ramp_units32 ; 32 units
xp_c5   c5    vcp   c51  vdd sg13_lv_pmos w=0.3u l=0.3u m=32 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s5   sum   t5b   c5    vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_d5   vss   t5    c5    vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

xu4     c41   gp    vdd  ramp_units16 ; 16 units
xp_c4   c4    vcp   c41  vdd sg13_lv_pmos w=0.3u l=0.3u m=16 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s4   sum   t4b   c4    vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp_d4   vss   t4    c4    vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

xu3     c31   gp    vdd  ramp_units8 ; 8 units
xp_c3   c3    vcp   c31  vdd sg13_lv_pmos w=0.3u l=0.3u m=8 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s3   sum   t3b   c3    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_d3   vss   t3    c3    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xu2     c21   gp    vdd  ramp_units4 ; 4 units
xp_c2   c2    vcp   c21  vdd sg13_lv_pmos w=0.3u l=0.3u m=4 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s2   sum   t2b   c2    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_d2   vss   t2    c2    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xu1     c11   gp    vdd  ramp_units2 ; 2 units
xp_c1   c1    vcp   c11  vdd sg13_lv_pmos w=0.3u l=0.3u m=2 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s1   sum   t1b   c1    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_d1   vss   t1    c1    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xu0     c01   gp    vdd  ramp_units1 ; 1 unit, 0.315 % of I0
xp_c0   c0    vcp   c01  vdd sg13_lv_pmos w=0.3u l=0.3u m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_s0   sum   t0b   c0    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_d0   vss   t0    c0    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* OUTPUT MIRROR
* Folds the DAC current to a sink. Its cascoded output keeps the large capacitance of the
* summing node away from out.
xn_sc   sum   sum   gs   vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u          ; stacked diode, cascode gate
xn_su   gs    gs    vss  vss sg13_lv_nmos w=0.3u l=8u as=0.087p ad=0.087p ps=1.18u pd=1.18u      ; W/L 1/27 for a lower gm/I and so less noise
xn_ou   no    gs    vss  vss sg13_lv_nmos w=0.3u l=8u as=0.087p ad=0.087p ps=1.18u pd=1.18u      ; 1:1 copy
xn_oc   dac   sum   no   vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* RUN STEERING
* The dummy diode holds the idle side near the ramp's level, so the steering node barely moves
* when run switches.
xn_run  out   run   dac  vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u     ; smallest device, least gate charge onto out
xn_idle dummy runb  dac  vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xp_dum  dummy dummy vdd  vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u          ; about 0.36 V Vsg at 225 nA

* RAMP CAPACITOR AND RESET
xc_ramp out   vss   cap_cmim w=36.46u l=36.46u                                                     ; 2.00 pF with edge
xn_rst  out   rst   vramp vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; weak at 0.85 V, helps at fast corners
xp_rst  out   rstb  vramp vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u       ; carries the reset at ss, settles 140 mV in 40 ns

.ends ramp
