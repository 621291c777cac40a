ota_loop: loop gain of the integrator in its transfer phase, both halves, across the output range
* The loop is cut between the network's virtual ground vgn and the OTA input vgo. The OTA input
* pair loads vg about as much as the network does, so one series injection reads the margin high.
* A series voltage and a shunt current are injected in turn at the cut and combined (Tian).
* The capacitive network has no DC path, so a servo from the output through 1 GH sets the
* operating point at out = level and is open at every frequency of interest. The open-loop gain
* out/vgo is taken at 1 Hz with the output at 0.30, 0.55 and 0.80 V. The hold loop, with Cf alone
* on vg as in phi1 and the RAMP slot, is taken the same way.

.include circuits/integrator.sp
.include circuits/comparator.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
.csparam supply={vdd}
vref_cm vcm 0 0.35
vref_p vrefp 0 0.85
vref_n vrefn 0 0.35
vref_u0 vu0 0 0.55
vz_src vz 0 0.35
vcol col 0 0.55
iref vdd ib 10u

* LOAD
* The comparator as in every transfer: auto-zero released, latch in reset, ramp held at its start.
xcmp out ramp clk az q qb ibc vddc 0 comparator
vclk clk 0 0
vaz az 0 0
vramp ramp_src 0 0.85
rramp ramp_src ramp 1k
xcramp ramp 0 cap_cmim w=36.3u l=36.3u
iibc vddc ibc 5u
* its own supply, so that the supply current is the integrator's
vsupc vddc 0 {vdd}
xwout out 0 cparasitic c=20f

* NETWORK IN THE TRANSFER PHASE
xnet col vz vrefp vrefn vcm vu0 out vgn sa sa_b sae ta ta_b tae sb sb_b sbe tb tb_b tbe r0e r1e rp rp_b rn rn_b x0e x1e xp xp_b xn xn_b y0e y1e yu yu_b yc yc_b cre cu cu_b c0 c0o c0o_b c1 c1_b vdd 0 integrator_network
xota vcm vgo out ib vdd 0 ota
vinj vgo vgn dc 0 ac 1
iinj 0 vgn dc 0 ac 0
* The servo is limited to vcm +- 0.1 V. Unlimited, it lets the operating point at 0.80 V settle
* with vgo far below ground and the tail collapsed, a state the integrator never reaches.
vlevel level 0 0.55
bservo srv 0 v = v(vcm) + 0.1 * tanh((v(out) - v(level)) / 0.1)
lservo srv vgn 1g

* CONTROLS, CS_A AND CR TRANSFERRING, CS_B SAMPLING, CY'S LEFT PLATE ON VCM
* Set for the reset half here; the control section flips Cf for the signal half.
vc_sa sa 0 0
vc_sa_b sa_b 0 {vdd}
vc_sae sae 0 0
vc_ta ta 0 {vdd}
vc_ta_b ta_b 0 0
vc_tae tae 0 {vdd}
vc_sb sb 0 {vdd}
vc_sb_b sb_b 0 0
vc_sbe sbe 0 {vdd}
vc_tb tb 0 0
vc_tb_b tb_b 0 {vdd}
vc_tbe tbe 0 0
vc_r0e r0e 0 0
vc_r1e r1e 0 {vdd}
vc_rp rp 0 {vdd}
vc_rp_b rp_b 0 0
vc_rn rn 0 0
vc_rn_b rn_b 0 {vdd}
vc_x0e x0e 0 {vdd}
vc_x1e x1e 0 0
vc_xp xp 0 0
vc_xp_b xp_b 0 {vdd}
vc_xn xn 0 {vdd}
vc_xn_b xn_b 0 0
vc_y0e y0e 0 {vdd}
vc_y1e y1e 0 0
vc_yu yu 0 0
vc_yu_b yu_b 0 {vdd}
vc_yc yc 0 {vdd}
vc_yc_b yc_b 0 0
vc_cre cre 0 0
vc_cu cu 0 0
vc_cu_b cu_b 0 {vdd}
vc_c0 c0 0 {vdd}
vc_c0o c0o 0 {vdd}
vc_c0o_b c0o_b 0 0
vc_c1 c1 0 0
vc_c1_b c1_b 0 {vdd}
.control
set num_threads=1

* LOOP GAIN, EACH HALF ACROSS THE OUTPUT RANGE
* Voltage injection first, then current. Each file holds frequency with tv as real and imaginary
* parts, then the same for ti. Half 0 is the reset half (top plate on out), half 1 the signal half.

foreach half 0 1
  if $half = 1
    alter vc_c0 dc = 0
    alter vc_c0o dc = 0
    alter vc_c0o_b dc = $&supply
    alter vc_c1 dc = $&supply
    alter vc_c1_b dc = 0
  end
  foreach level 30 45 55 60 65 80
    alter vlevel dc = 0.$level
    op
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 20 1meg 2g
    let tv = -v(vgn)/v(vgo)
    set voltage_plot = "$curplot"
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 20 1meg 2g
    let ti = -(1 + i(vinj))/i(vinj)
    let tv = {$voltage_plot}.tv
    wrdata loop_{$half}_0{$level}.txt tv ti
    destroy all
  end
end

* HOLD LOOP, CF ALONE ON VG, EACH HALF ACROSS THE OUTPUT RANGE
* In phi1 and the whole RAMP slot Cs_A samples the column, Cs_B samples too and Cr's right plate
* sits on vcm, so only Cf, the switches' parasitics and the OTA input load vg. The same two
* injections at the same cut; half 1 first, since Cf is still flipped from the loop above.
alter vc_ta dc = 0
alter vc_ta_b dc = $&supply
alter vc_tae dc = 0
alter vc_sa dc = $&supply
alter vc_sa_b dc = 0
alter vc_sae dc = $&supply
alter vc_r1e dc = 0
alter vc_r0e dc = $&supply
foreach half 1 0
  if $half = 0
    alter vc_c0 dc = $&supply
    alter vc_c0o dc = $&supply
    alter vc_c0o_b dc = 0
    alter vc_c1 dc = 0
    alter vc_c1_b dc = $&supply
  end
  foreach level 30 45 55 60 65 80
    alter vlevel dc = 0.$level
    op
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 20 1meg 2g
    let tv = -v(vgn)/v(vgo)
    set voltage_plot = "$curplot"
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 20 1meg 2g
    let ti = -(1 + i(vinj))/i(vinj)
    let tv = {$voltage_plot}.tv
    wrdata hold_{$half}_0{$level}.txt tv ti
    destroy all
  end
end

* OPEN-LOOP GAIN ACROSS THE OUTPUT RANGE, RESET HALF
* Back to the transfer phase's controls, Cf unflipped.
alter vc_ta dc = $&supply
alter vc_ta_b dc = 0
alter vc_tae dc = $&supply
alter vc_sa dc = 0
alter vc_sa_b dc = $&supply
alter vc_sae dc = 0
alter vc_r1e dc = $&supply
alter vc_r0e dc = 0
alter vc_c0 dc = $&supply
alter vc_c0o dc = $&supply
alter vc_c0o_b dc = 0
alter vc_c1 dc = 0
alter vc_c1_b dc = $&supply
alter vinj acmag = 1
alter iinj acmag = 0
set least = 1000
foreach level 30 55 80
  alter vlevel dc = 0.$level
  op
  let outlevel = v(out)
  echo "out_level_0$level = $&outlevel"
  ac lin 1 1 1
  let gain = db(v(out)/v(vgo))
  echo "dc_gain_0$level = $&gain"
  let below = gain lt $least
  if below
    set least = "$&gain"
  end
  destroy all
end
echo "dc_gain_db = $least"
.endc
.end
