OTA offset: the differential output at DC in unity-gain feedback, which is the input-referred offset
* OUTP drives INN and OUTN drives INP, 2 pF on each output, as in loop_dm.
* Every gate of this OTA is quasi-floating: C_G blocks DC at the inputs, and the
* output stage takes VO1/VO2 through C_G5/C_G6 and C_G9/C_G10 only. At DC the
* outputs are set by the replicas and the block's own DC loop (cm_pair, cm_n),
* not by the floating gates, so a servo on FG1/FG2, the method of the
* architecture, finds no output difference to null: 1 fA into FG1 moved it by
* 4.8 mV and the output difference by under 20 uV at tt
* (doc/ota_schematic.md, Offset). The offset that the feedback sees is the
* output difference that the DC loop leaves, and with a feedback factor of one
* the input-referred offset equals it. offset_mv is V(OUTP) - V(OUTN) in mV,
* with its sign. vo_dm_mv is V(VO1) - V(VO2), the first stage's own offset at
* its outputs, kept to show that its devices stay in saturation.
* gmin and abstol come from the configuration's [spice] options, as in every
* deck of the OTA (doc/ota_schematic.md, Solver settings).
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
* SNP and SNN, the wells of the OTA's DC loop, are joined to OUTP and OUTN.
xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vzp inn outp dc 0
vzn inp outn dc 0
.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn))*1e3
let vo_dm_mv = (v(xdut.vo1) - v(xdut.vo2))*1e3
let ocm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "offset_mv = $&offset_mv"
echo "vo_dm_mv = $&vo_dm_mv"
echo "ocm_mv = $&ocm_mv"
.endc
.end
