OTA differential loop: unity-gain feedback, balanced double-injection probe in both wires
* OUTP drives INN and OUTN drives INP, 2 pF on each output. The probe (Tian's,
* in Middlebrook's double-injection form) injects in both feedback wires at
* once in antiphase: a series voltage in the first run, a shunt current into
* the input side in the second. T = (Tv Ti - 1)/(Tv + Ti + 2).
* gain_db is read at 1 kHz, above the highest QFG corner and below the
* dominant pole, and is printed negative when the loop has the positive-
* feedback sign there.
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
op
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
meas ac ugf_hz when mag=0 fall=last
meas ac phase_ugf find phase at=ugf_hz
if sense_1k > 0
  let gain_db = gain_abs
else
  let gain_db = -abs(gain_abs)
end
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
