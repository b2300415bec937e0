OTA common-mode loop: the balanced probe in both sense wires, injected in phase
* OUTP drives INN and OUTN drives INP, 2 pF on each output, as in loop_dm. The
* DC loop of the OTA senses the outputs on the wells of its error pair, whose
* pins SNP and SNN the bench joins to OUTP and OUTN. The probe sits in those two
* wires, between the outputs (the sense node of this OTA) and the error pair's
* wells, and injects in phase in both: a series voltage in the first run, a
* shunt current into the well side in the second, so that it opens the
* common-mode loop and leaves the differential one closed.
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv and Ti read on the averages of the
* two wires. cm_ugf_mhz is where |T| falls through 0 dB for the last time and
* cm_pm_deg the phase margin there, 180 degrees less the phase's distance from
* its value at 1 uHz, either way (ngspice's phase is continuous). When T has
* the positive-feedback sign at 1 uHz, cm_dc_db and cm_pm_deg are printed
* negative. The loop acts through the pseudo-resistors of M9/M10,
* so its crossover lies near the corner of FG9/FG10: the sweep starts at
* 1 uHz. cm_dc_db is |T| at 1 uHz.
* gmin and abstol come from the configuration's [spice] options, as in every
* deck of the OTA (doc/ota_schematic.md, Solver settings).
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
xdut inp inn outp outn snp snn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vfp inn outp dc 0
vfn inp outn dc 0
vsp snp outp dc 0 ac 0.5
vsn snn outn dc 0 ac 0.5
isp 0 snp dc 0 ac 0
isn 0 snn dc 0 ac 0
.control
set num_threads=1
op
ac dec 20 1u 1g
let va = (v(outp) + v(outn))/2
let vb = (v(snp) + v(snn))/2
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @isp[acmag] = 0.5
alter @isn[acmag] = 0.5
ac dec 20 1u 1g
let iw = (i(vsp) + i(vsn))/2
let tv = -ac1.va/ac1.vb
let ti = iw/(0.5 - iw)
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)
let sense = real(t)
meas ac cm_dc_abs find mag at=1e-6
meas ac sense_dc find sense at=1e-6
if sense_dc > 0
  let cm_dc_db = cm_dc_abs
else
  let cm_dc_db = -abs(cm_dc_abs)
end
echo "cm_dc_db = $&cm_dc_db"
meas ac ugf_hz when mag=0 fall=last
meas ac phase_ugf find phase at=ugf_hz
let cm_ugf_mhz = ugf_hz/1e6
let cm_pm_deg = 180 - abs(phase_ugf)
if sense_dc < 0
  let cm_pm_deg = -abs(cm_pm_deg)
end
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
