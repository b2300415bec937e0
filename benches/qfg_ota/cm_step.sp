OTA common-mode step: VCM stepped by 50 mV in unity-gain feedback, the outputs' common mode after it
* OUTP drives INN and OUTN drives INP, 2 pF on each output, SNP and SNN joined
* to OUTP and OUTN, as in loop_dm. The step is one of VCM, the reference of the
* common-mode loop, from VDD/2 - 50 mV to VDD/2 in 1 ns, 1 us after the
* operating point. The loop must then move both outputs together by 50 mV,
* whatever the OTA's output resistance, and the run ends at the VCM of the
* other benches. A current step into the outputs would move them by an amount
* that depends on the loop under test.
* The transient starts from the operating point (no uic) and runs 50 us after
* the step, the time that we allow the common-mode loop to settle in.
* cm_error_mv is the outputs' common mode against VCM at the end, with its sign.
* cm_settle_us is the time after the step from which the common mode stays
* within 10 mV of its value at the end. A common mode that never leaves that
* band after the step has not followed VCM, so the measure finds nothing and
* the lines that use it void the run.
* outp_end_v and outn_end_v are the outputs at the end, and cm_drift_mv is how
* far the common mode moves over the last 5 us. An output within 0.1 V of VSS
* or VDD at the end, or a drift of more than 1 mV (a tenth of the band), prints
* a line starting with Error, which voids the run, and neither cm_error_mv nor
* cm_settle_us is printed. A slower drift is not caught, so a loop far slower
* than the window can read a settling time against a common mode still on its
* way.
* gmin and abstol come from the configuration's [spice] options, as in every
* deck of the OTA (doc/ota_schematic.md, Solver settings).
.param vcm_step=0.05 t_step=1u t_window=50u
.csparam t_step = {t_step}
.csparam t_end = {t_step + t_window}
vdd vdd 0 {vdd}
vcm vcm 0 pwl(0 {vdd/2 - vcm_step} {t_step} {vdd/2 - vcm_step} {t_step + 1n} {vdd/2})
ib vdd ibias 3u
xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota
cl1 outp 0 2p
cl2 outn 0 2p
vfp inn outp dc 0
vfn inp outn dc 0
.control
set num_threads=1
set band = 0.01
set drift_max = 0.001
set rail_margin = 0.1
tran 10n $&t_end
let cm = (v(outp) + v(outn))/2
let t_late = t_end - 5u
meas tran cm_end find cm at=$&t_end
meas tran cm_late find cm at=$&t_late
meas tran vcm_end find v(vcm) at=$&t_end
meas tran vdd_end find v(vdd) at=$&t_end
meas tran outp_end find v(outp) at=$&t_end
meas tran outn_end find v(outn) at=$&t_end
let outp_end_v = outp_end
let outn_end_v = outn_end
echo "outp_end_v = $&outp_end_v"
echo "outn_end_v = $&outn_end_v"
let railed = 0
if outp_end_v < $rail_margin
  let railed = 1
end
if outn_end_v < $rail_margin
  let railed = 1
end
if outp_end_v > vdd_end - $rail_margin
  let railed = 1
end
if outn_end_v > vdd_end - $rail_margin
  let railed = 1
end
let drift = abs(cm_end - cm_late)
let cm_drift_mv = drift*1e3
echo "cm_drift_mv = $&cm_drift_mv"
if railed > 0
  echo "Error: an output ends within $rail_margin V of a rail"
else
  if drift > $drift_max
    echo "Error: the common mode still moves over the last 5 us"
  else
    let err = abs(cm - cm_end)
    meas tran settle_at when err=$band fall=last from=$&t_step
    let cm_settle_us = (settle_at - t_step)*1e6
    let cm_error_mv = (cm_end - vcm_end)*1e3
    echo "cm_error_mv = $&cm_error_mv"
    echo "cm_settle_us = $&cm_settle_us"
  end
end
.endc
.end
