OTA differential servo loop: the balanced probe in both sense wires, injected in antiphase, the inputs on VCM
* The inputs are held on VCM and 2 pF load each output. The
* servo senses SNP - SNN, which the bench joins to OUTP and OUTN, and acts on
* the two sides in opposite senses through FG9/FG10. The probe of loop_cm sits
* in those two wires and injects in antiphase: a series voltage in the first
* run, a shunt current into the sense side in the second, so that it opens
* the servo's loop and leaves the common-mode loop closed.
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv and Ti read on the
* differences of the two wires.
* With the inputs on VCM the OTA's own differential loop is open, so this is
* the servo's own loop, as loop_dm's probe in the feedback wires leaves it
* closed round the output stage: its crossover sets what it takes from the
* gain that loop_dm reads at 1 kHz. loop_servo_fb reads the same loop with the
* feedback wires closed.
* servo_dc_db is |T| at 1 uHz, servo_ugf_hz is where |T| falls through
* 0 dB for the last time and servo_pm_deg the phase margin there, read as
* loop_cm reads it. When T has the positive-feedback sign at 1 uHz,
* servo_dc_db and servo_pm_deg are printed negative. A loop that never
* crosses 0 dB has no servo_ugf_hz, and the lines that use it void the run.
* The servo's pole lies near 1 Hz, so the sweep starts at 1 uHz as loop_cm's
* does, at 50 points a decade to read the crossover within 0.1 %.
* gmin and abstol come from the configuration's [spice] options, as in every
* deck of the OTA (doc/ota_schematic.md, Solver settings).
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
xdut inp inn outp outn snp snn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vfp inn vcm dc 0
vfn inp vcm dc 0
vsp snp outp dc 0 ac 0.5
vsn snn outn dc 0 ac -0.5
isp 0 snp dc 0 ac 0
isn 0 snn dc 0 ac 0
.control
set num_threads=1
op
ac dec 50 1u 1g
let va = v(outp) - v(outn)
let vb = v(snp) - v(snn)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @isp[acmag] = 0.5
alter @isn[acmag] = -0.5
ac dec 50 1u 1g
let iw = (i(vsp) - i(vsn))/2
let tv = -ac1.va/ac1.vb
let ti = iw/(0.5 - iw)
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)
let sense = real(t)
meas ac servo_dc_abs find mag at=1e-6
meas ac sense_dc find sense at=1e-6
if sense_dc > 0
  let servo_dc_db = servo_dc_abs
else
  let servo_dc_db = -abs(servo_dc_abs)
end
echo "servo_dc_db = $&servo_dc_db"
meas ac ugf_hz when mag=0 fall=last
meas ac phase_ugf find phase at=ugf_hz
let servo_ugf_hz = ugf_hz
let servo_pm_deg = 180 - abs(phase_ugf)
if sense_dc < 0
  let servo_pm_deg = -abs(servo_pm_deg)
end
echo "servo_ugf_hz = $&servo_ugf_hz"
echo "servo_pm_deg = $&servo_pm_deg"
.endc
.end
