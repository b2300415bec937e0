OTA differential loop: unity-gain feedback, balanced double-injection probe in both wires
* OUTP drives INN and OUTN drives INP, 2 pF on each output. The probe (Tian's,
* in Middlebrook's double-injection form) injects in both feedback wires at
* once in antiphase: a series voltage in the first run, a shunt current into
* the input side in the second. T = (Tv Ti - 1)/(Tv + Ti + 2).
* gain_db is read at 1 kHz, above the highest QFG corner and below the
* dominant pole, and is printed negative when the loop has the positive-
* feedback sign there.
* ugf_mhz is where |T| falls through 0 dB for the last time. pm_deg is 180
* degrees less the distance of the phase there from the negative-feedback
* phase at 1 kHz, the multiple of 360 degrees nearest the phase there:
* ngspice's phase is continuous from 1 Hz, and a loop whose phase turns by
* whole turns below 1 kHz would otherwise read a margin 360 degrees off. A loop
* that never crosses 0 dB prints neither.
* fs_loop: the first stage's positive-feedback ratio at 1 kHz, with both
* outputs held on 1 F and the probe's sources off. A differential current is
* injected at VO1/VO2, then at FG1/FG2, then at FG3/FG4 (the sources ifs*).
* The first run reads b1 = f1/vo and b3 = f3/vo, the feedback of C_F1/C_F2 and
* C_F3/C_F4 onto the floating gates (vo = V(VO1) - V(VO2), f1 = V(FG1) -
* V(FG2), f3 = V(FG3) - V(FG4)); the second and third read A1 = vo/f1 and
* A3 = vo/f3, each with the other path closed. The direct gains are
* d1 = A1 (1 - A3 b3)/(1 - A1 A3 b1 b3) and d3 = A3 (1 - A1 b1)/(1 - A1 A3 b1 b3),
* and fs_loop is the real part of d1 b1 + d3 b3, the return ratio of the
* first-stage outputs, which latch at 1. It counts the output conductance of
* M1, M3 and M5 beside gm5, where the sizing code's ratio counts gm5 alone.
* pass, the figure of the bench mc_yield, which runs this deck once per Monte
* Carlo sample: 1 when gain_db meets gain_dm (55 dB), the loop crosses 0 dB and
* that crossing meets ugf_dm (5 MHz) and pm_dm (55 degrees), fs_loop is at most
* 1, and both outputs sit inside the swing, taken here as 0.1 V from each rail
* (about 2/(gm/ID) of the output devices at gm/ID 15 to 20). Otherwise 0. A
* sample with no crossing gives pass = 0 and no ugf_mhz or pm_deg, which
* mc_yield lists in may_fail (case O3 of the review table).
* gmin and abstol come from the configuration's [spice] options, as in every
* deck of the OTA (doc/ota_schematic.md, Solver settings).
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
* SNP and SNN, the wells of the OTA's DC loop, are joined to OUTP and OUTN.
xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vzp inn outp dc 0 ac 0.5
vzn inp outn dc 0 ac -0.5
izp 0 inn dc 0 ac 0
izn 0 inp dc 0 ac 0
ifs1 0 xdut.vo1 dc 0 ac 0
ifs2 0 xdut.vo2 dc 0 ac 0
ifs3 0 xdut.fg1 dc 0 ac 0
ifs4 0 xdut.fg2 dc 0 ac 0
ifs5 0 xdut.fg3 dc 0 ac 0
ifs6 0 xdut.fg4 dc 0 ac 0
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
meas ac phase_1k find phase at=1e3
let branch = 360*floor(phase_1k/360 + 0.5)
set branch_s = "$&branch"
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
  let pm_deg = 180 - abs(phase_ugf - $branch_s)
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
set ok_s = "$&ok"
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter cl1 1
alter cl2 1
alter @ifs1[acmag] = 0.5
alter @ifs2[acmag] = -0.5
ac lin 1 1k 1k
let vo = v(xdut.vo1) - v(xdut.vo2)
let b1 = (v(xdut.fg1) - v(xdut.fg2))/vo
let b3 = (v(xdut.fg3) - v(xdut.fg4))/vo
alter @ifs1[acmag] = 0
alter @ifs2[acmag] = 0
alter @ifs3[acmag] = 0.5
alter @ifs4[acmag] = -0.5
ac lin 1 1k 1k
let a1 = (v(xdut.vo1) - v(xdut.vo2))/(v(xdut.fg1) - v(xdut.fg2))
alter @ifs3[acmag] = 0
alter @ifs4[acmag] = 0
alter @ifs5[acmag] = 0.5
alter @ifs6[acmag] = -0.5
ac lin 1 1k 1k
let a3 = (v(xdut.vo1) - v(xdut.vo2))/(v(xdut.fg3) - v(xdut.fg4))
let den = 1 - ac4.a1*a3*ac3.b1*ac3.b3
let d1 = ac4.a1*(1 - a3*ac3.b3)/den
let d3 = a3*(1 - ac4.a1*ac3.b1)/den
let fs_c = d1*ac3.b1 + d3*ac3.b3
let fs_loop = real(fs_c)
echo "fs_loop = $&fs_loop"
let ok = $ok_s
if fs_loop > 1
  let ok = 0
end
echo "pass = $&ok"
.endc
.end
