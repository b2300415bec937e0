OTA operating point: supply current and the outputs' operating points
* IBIAS is fed from the VDD node, so I(VDD) holds it as well. gmin and abstol
* come from the configuration's [spice] options (doc/ota_schematic.md, Solver
* settings).
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ibias 3u
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
* SNP and SNN, the wells of the OTA's DC loop, are joined to OUTP and OUTN.
xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let outp_v = v(outp)
let outn_v = v(outn)
let ocm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let odm_mv = (v(outp) - v(outn))*1e3
let vo1_v = v(xdut.vo1)
let fg1_v = v(xdut.fg1)
let tail_v = v(xdut.tail)
echo "idd_ua = $&idd_ua"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "ocm_mv = $&ocm_mv"
echo "odm_mv = $&odm_mv"
echo "vo1_v = $&vo1_v"
echo "fg1_v = $&fg1_v"
echo "tail_v = $&tail_v"
.endc
.end
