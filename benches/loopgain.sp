* CHEP OTA loop gain

* the stage's own capacitor arrays and switches
.include ../spice/sc_network.spice

* supplies and bench bias
vdd vdda 0 {vdd}
vmeter vdda vdda_ota 0
vss vss 0 0
vcore vddd 0 {vddd}
rcore vddd 0 100k
ib vdda ibias 10u
xbias vss ibias iladder iota nc_b bias
rb nc_b vdda 100k
xladder vdda vss iladder dacp startp thp vcm thm startm dacm ladder

* phases through 100 ohm, amplify (ph2) at t = 0 and in the DC analyses
vph1 ph1s 0 pulse(0 {vdd} 62n 1n 1n 56n 125n)
vph1b ph1bs 0 pulse({vdd} 0 62n 1n 1n 56n 125n)
vph2 ph2s 0 pulse({vdd} 0 56.5n 1n 1n 67n 125n)
vph2b ph2bs 0 pulse(0 {vdd} 56.5n 1n 1n 67n 125n)
rph1 ph1s ph1 100
rph1b ph1bs ph1b 100
rph2 ph2s ph2 100
rph2b ph2bs ph2b 100
vrst rst 0 0
vrstb rstb 0 {vdd}
von on 0 {vdd}
voff off 0 0

* amplifier, sense pins on the load side of the break
xota vdda_ota vss iota sump summ outp outm vcm ph1 ph1b ph2 ph2b rst rstb loadp loadm ota

* loop break: series voltage and shunt current injection
vinjp loadp outp dc 0 ac 0
vinjm loadm outm dc 0 ac 0
iinjp 0 loadp dc 0 ac 0
iinjm 0 loadm dc 0 ac 0

* own stage in its amplify phase, sampled from the threshold taps, zero decision
xnet sump summ thp thm csp csm cfp cfm loadp loadm vcm dacp dacm
+ ph1 ph1b ph1 ph1b ph2 ph2b off on ph2 ph2b off on vdda vss sc_network

* estimated wiring of the output nets
cwirep loadp vss 50f
cwirem loadm vss 50f

* next stage in its sampling phase, comparators in reset. In its amplify phase its bottom plates
* go to vcm and its outputs stand at vcm, as for a zero decision and a zero residue.
xnselp loadp nxp on off vdda vss tgate wn=12u wp=24u
xnselm loadm nxm on off vdda vss tgate wn=12u wp=24u
xnhi vdda vss nxp nxm thp thm vss nqhi comparator
xnlo vdda vss nxm nxp thp thm vss nqlo comparator
xnnet nsump nsumm nxp nxm ncsp ncsm ncfp ncfm vcm vcm vcm dacp dacm
+ ph2 ph2b ph2 ph2b ph1 ph1b off on ph1 ph1b off on vdda vss sc_network
rnsp nsump vcm 1g
rnsm nsumm vcm 1g

* DC paths for the summing nodes, which only capacitors hold in the amplify phase
rsump sump vcm 1g
rsumm summ vcm 1g

* Bridge each Cf with 10 GOhm, so that the input offset of a mismatch sample is not amplified to a rail.
rfbp loadp sump 10g
rfbm loadm summ 10g

* Hold cmfb at the output common mode plus the refresh voltage of the sensing capacitors (vbn - vcm).
* 20 MOhm rather than 1 GOhm, because the junction leakage of the CMFB switches (15 to 20 pA at 125 C)
* would move the operating point by up to 20 mV through 1 GOhm. 20 MOhm is under a twentieth of the
* conductance of the flying capacitors at 8 MHz.
bhold hold 0 v = (v(loadp) + v(loadm))/2 + v(xota.vbn_filtered) - v(vcm)
rhold xota.cmfb hold 20meg

* Start the ladder taps near their values. From zero the first Newton step meets a singular rppd
* matrix and leaves the operating point to gmin stepping alone.
.nodeset v(dacp)=1.7 v(startp)=1.45 v(thp)=1.35 v(vcm)=1.2 v(thm)=1.05 v(startm)=0.95 v(dacm)=0.7

.control
* Forbid the transient operating point, so that an operating point that does not converge voids the run.
optran 1 1 1 0 1u 0

* operating point of the amplify phase
op
let ocm_op = (v(outp) + v(outm))/2
let idd_ota = i(vmeter)*1e6
let vcm_op = v(vcm)

* differential injection, voltage then current
alter @vinjp[acmag] = 1
alter @vinjm[acmag] = 1
alter @vinjm[acphase] = 180
ac dec 20 1k 10g
alter @vinjp[acmag] = 0
alter @vinjm[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjm[acmag] = 1
alter @iinjm[acphase] = 180
ac dec 20 1k 10g

* common-mode injection, voltage then current
alter @iinjp[acmag] = 0
alter @iinjm[acmag] = 0
alter @iinjm[acphase] = 0
alter @vinjp[acmag] = 1
alter @vinjm[acmag] = 1
alter @vinjm[acphase] = 0
ac dec 20 1k 10g
alter @vinjp[acmag] = 0
alter @vinjm[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjm[acmag] = 1
ac dec 20 1k 10g

* combine the two injections of each loop
let tv_dm = -(ac1.v(outp) - ac1.v(outm))/(ac1.v(loadp) - ac1.v(loadm))
let ix_dm = ac2.i(vinjm) - ac2.i(vinjp)
let ti_dm = -ix_dm/(ix_dm + 2)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(outp) + ac3.v(outm))/(ac3.v(loadp) + ac3.v(loadm))
let ix_cm = -(ac4.i(vinjp) + ac4.i(vinjm))
let ti_cm = -ix_cm/(ix_cm + 2)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let mag_dm = db(t_dm)
let phase_dm = 180/pi*cph(t_dm)
let mag_cm = db(t_cm)
let phase_cm = 180/pi*cph(t_cm)

* unity-gain crossings and margins
meas ac crossing_dm when mag_dm=0 fall=1
meas ac phase_at_dm find phase_dm at=crossing_dm
meas ac plateau_dm max mag_dm
meas ac crossing_cm when mag_cm=0 fall=1
meas ac phase_at_cm find phase_cm at=crossing_cm
meas ac plateau_cm max mag_cm
let pm_dm = 180 + phase_at_dm
let pm_cm = 180 + phase_at_cm
let ugf_dm = crossing_dm/1e6
let ugf_cm = crossing_cm/1e6
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_dm_mhz = $&ugf_dm"
echo "ugf_cm_mhz = $&ugf_cm"
echo "gain_dm_db = $&plateau_dm"
echo "gain_cm_db = $&plateau_cm"

* real switching for three periods from the same operating point
save outp outm
tran 1n 435n
let ocm = (v(outp) + v(outm))/2
meas tran ocm_end find ocm at=430n
let shift = (ocm_end - op1.ocm_op)*1000

echo "idd_ota_ua = $&op1.idd_ota"
echo "vcm_v = $&op1.vcm_op"
echo "ocm_op_v = $&op1.ocm_op"
echo "ocm_tran_v = $&ocm_end"
echo "ocm_shift_mv = $&shift"
.endc
.end
