OTA power-up: VDD, VCM and IBIAS ramped from 0 V in unity-gain feedback, the time from which both outputs stay at their DC values
* OUTP drives INN and OUTN drives INP, 2 pF on each output, SNP and SNN joined
* to OUTP and OUTN, as in loop_dm. VDD, VCM (VDD/2) and the 3 uA of IBIAS rise
* together from 0 in t_ramp, which the row gives.
* The DC values are those of the operating point with the sources at their dc
* values. The transient then starts from its own operating point at t = 0,
* where every source is at 0 V, so every node starts at 0 V (no uic). A start
* with VDD or either output more than 1 mV off 0 V prints a line starting
* with Error.
* settle_ms is the time after which both outputs stay within 10 mV of their DC
* values up to the end of the run. An output outside that band at the end, or
* one that never enters it, prints a line starting with Error, which voids the
* run, and settle_ms is not printed. The run goes on for t_hold past the row's
* 1 s, so that an OTA which comes up and falls back within that time is seen.
* gmin and abstol come from the configuration's [spice] options, as in every
* deck of the OTA (doc/ota_schematic.md, Solver settings).
.param t_run=1 t_hold=0.5
.csparam t_end = {t_run + t_hold}
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vcm vcm 0 dc {vdd/2} pwl(0 0 {t_ramp} {vdd/2})
ib vdd ibias dc 3u pwl(0 0 {t_ramp} 3u)
xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vfp inn outp dc 0
vfn inp outn dc 0
.control
set num_threads=1
set band = 0.01
op
let outp_dc = v(outp)
let outn_dc = v(outn)
set outp_s = "$&outp_dc"
set outn_s = "$&outn_dc"
echo "outp_dc_v = $&outp_dc"
echo "outn_dc_v = $&outn_dc"
tran 1u $&t_end 0 1m
meas tran vdd_start find v(vdd) at=0
meas tran outp_start find v(outp) at=0
meas tran outn_start find v(outn) at=0
let started_off = 0
if abs(vdd_start) > 1e-3
  let started_off = 1
end
if abs(outp_start) > 1e-3
  let started_off = 1
end
if abs(outn_start) > 1e-3
  let started_off = 1
end
if started_off > 0
  echo "Error: the run did not start from 0 V"
end
let ep = abs(v(outp) - $outp_s)
let en = abs(v(outn) - $outn_s)
let err = (ep + en + abs(ep - en))/2
meas tran err_end find err at=$&t_end
meas tran outp_end find v(outp) at=$&t_end
meas tran outn_end find v(outn) at=$&t_end
let outp_end_v = outp_end
let outn_end_v = outn_end
echo "outp_end_v = $&outp_end_v"
echo "outn_end_v = $&outn_end_v"
if err_end > $band
  echo "Error: an output ends more than $band V off its DC value"
else
  if vecmax(err) > $band
    meas tran settle_at when err=$band fall=last
    let settle_ms = settle_at*1e3
    echo "settle_ms = $&settle_ms"
  else
    echo "Error: the outputs never leave the band, so the run did not start from 0 V"
  end
end
.endc
.end
