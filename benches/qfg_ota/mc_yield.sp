OTA yield sample: loop_dm with a pass figure
* The loop of loop_dm (unity-gain feedback, 2 pF on each output, the balanced
* double-injection probe in both wires) run once per Monte Carlo sample.
* pass is 1 when the loop gain at 1 kHz meets gain_dm (55 dB) with the
* negative-feedback sign, the loop crosses 0 dB once going down and that
* crossing meets ugf_dm (5 MHz) and pm_dm (55 degrees), and both outputs sit
* inside the swing, taken here as 0.1 V from each rail (about 2/(gm/ID) of the
* output devices at gm/ID 15 to 20). Otherwise pass is 0. A sample whose loop
* gain never crosses 0 dB gives pass = 0 and prints no ugf_mhz or pm_deg, which
* the bench lists in may_fail (case O3 of the review table). fs_loop is not
* part of pass yet: loop_dm does not probe it (signoff/pending).
* gmin is 1e-18 S, as in every deck of the OTA (doc/ota_schematic.md).
.option gmin=1e-18 abstol=1e-15
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
xdut inp inn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vzp inn outp dc 0 ac 0.5
vzn inp outn dc 0 ac -0.5
izp 0 inn dc 0 ac 0
izn 0 inp dc 0 ac 0
.nodeset v(xdut.fg1)=0.6 v(xdut.fg2)=0.6 v(xdut.fg3)=0.4 v(xdut.fg4)=0.4 v(xdut.fg7)=0.5 v(xdut.fg8)=0.5
+ v(xdut.fg9)=0.3 v(xdut.fg10)=0.3 v(outp)={vdd/2} v(outn)={vdd/2}
.control
set num_threads=1
set gain_min = 55
set ugf_min_mhz = 5
set pm_min = 55
set swing_margin = 0.1
op
let outp_v = v(outp)
let outn_v = v(outn)
let vdd_v = v(vdd)
set outp_s = "$&outp_v"
set outn_s = "$&outn_v"
set vdd_s = "$&vdd_v"
ac dec 40 1 1g
let va = v(outp) - v(outn)
let vb = v(inn) - v(inp)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 40 1 1g
let iw = (i(vzp) - i(vzn))/2
let tv = -ac1.va/ac1.vb
let ti = iw/(0.5 - iw)
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)
let sense = real(t)
meas ac gain_abs find mag at=1e3
meas ac sense_1k find sense at=1e3
if sense_1k > 0
  let gain_db = gain_abs
else
  let gain_db = -abs(gain_abs)
end
echo "gain_db = $&gain_db"
let ok = 1
if gain_db < $gain_min
  let ok = 0
end
let outp_v = $outp_s
let outn_v = $outn_s
let vdd_v = $vdd_s
if outp_v < $swing_margin
  let ok = 0
end
if outn_v < $swing_margin
  let ok = 0
end
if outp_v > vdd_v - $swing_margin
  let ok = 0
end
if outn_v > vdd_v - $swing_margin
  let ok = 0
end
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
let crosses = 0
if vecmax(mag) > 0
  if vecmin(mag) < 0
    let crosses = 1
  end
end
if crosses > 0
  meas ac ugf_hz when mag=0 fall=last
  meas ac phase_ugf find phase at=ugf_hz
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + phase_ugf
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  if ugf_mhz < $ugf_min_mhz
    let ok = 0
  end
  if pm_deg < $pm_min
    let ok = 0
  end
else
  let ok = 0
end
echo "pass = $&ok"
.endc
.end
