OTA open loop: inputs driven in antiphase, no feedback, 2 pF on each output
* The second simulation of the differential gain and crossover of loop_dm.
* The gain is read at 1 kHz, the fixed frequency of loop_dm.
* gmin and abstol come from the configuration's [spice] options
* (doc/ota_schematic.md, Solver settings).
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
* SNP and SNN, the wells of the OTA's DC loop, are joined to OUTP and OUTN.
xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
.control
set num_threads=1
op
ac dec 40 1 1g
let mag = vdb(outp, outn)
let phase = 180/pi*cph(v(outp, outn))
meas ac ol_gain_db find mag at=1e3
meas ac ugf_hz when mag=0 fall=last
meas ac phase_ugf find phase at=ugf_hz
let ol_ugf_mhz = ugf_hz/1e6
let ol_pm_deg = 180 + phase_ugf
echo "ol_gain_db = $&ol_gain_db"
echo "ol_ugf_mhz = $&ol_ugf_mhz"
echo "ol_pm_deg = $&ol_pm_deg"
.endc
.end
