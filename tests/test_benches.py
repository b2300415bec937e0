"""The OTA benches' own logic, run by ngspice on stand-in OTAs.

The stand-ins (tests/cases/benches/stand_in_ota.spice) have a known open-loop
gain, crossover, second pole and output operating point, so each figure that
a bench prints can be set just past its limit on either side.
"""
import math
import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT, CASES

RUN = CASES / "benches" / "run_stand_in.sh"
BENCHES = ROOT / "benches" / "qfg_ota"
GOOD = "gm=1m r=10meg c=16p"


def run_deck(tmp_path, deck, params, vdd="0.76", fsk="0", fsk3="0", t_ramp="10u", init=None):
    out = tmp_path / "run"
    env = dict(os.environ, FSK=fsk, FSK3=fsk3, T_RAMP=t_ramp)
    if init:
        env["SPICE_USERINIT_DIR"] = str(CASES / "benches" / init)
    subprocess.run([str(RUN), str(BENCHES / deck), vdd, params, str(out)], check=False, env=env)
    log = (out / "run.log").read_text()
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    return figures, log


def test_good_stand_in_passes_and_its_figures_match_the_hand_values(tmp_path):
    # A0 = gm R = 1e4, pole 1/(2 pi R C) = 995 Hz, so the loop gain at 1 kHz is
    # 80 dB - 10 log10(1 + (1000/995)^2) = 76.97 dB and the crossover about
    # A0 x 995 Hz = 9.95 MHz, lowered a little by the 80 MHz pole of 1 kohm and 2 pF.
    figures, log = run_deck(tmp_path, "loop_dm.sp", GOOD)
    assert "rror" not in log
    pole = 1 / (2 * math.pi * 10e6 * 16e-12)
    assert figures["gain_db"] == pytest.approx(80 - 10 * math.log10(1 + (1e3 / pole) ** 2), abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(1e4 * pole / 1e6, rel=0.03)
    assert figures["pass"] == 1


def test_sample_without_a_crossing_gives_pass_zero_and_no_error(tmp_path):
    # Case O3 of the review table: a loop gain of -6 dB at every frequency.
    figures, log = run_deck(tmp_path, "loop_dm.sp", "gm=0.05m r=10k c=16p")
    assert "rror" not in log
    assert figures["pass"] == 0
    assert "ugf_mhz" not in figures and "pm_deg" not in figures
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_phase_margin_is_read_on_the_branch_of_the_phase_at_1khz(tmp_path):
    # Two all-pass sections near 1.6 Hz turn the phase by -360 degrees below 1 kHz and leave
    # the magnitude alone: the margin is that of the plain stand-in.
    plain, _ = run_deck(tmp_path / "plain", "loop_dm.sp", GOOD)
    turned, log = run_deck(tmp_path / "turned", "loop_dm.sp", GOOD + " tap=0.1")
    assert "rror" not in log
    assert turned["gain_db"] == pytest.approx(plain["gain_db"], abs=0.01)
    assert turned["pm_deg"] == pytest.approx(plain["pm_deg"], abs=0.5)


@pytest.mark.parametrize("params, figure, lo, hi, passes", [
    ("gm=1m r=556.9k c=14.3p", "gain_db", 54.8, 55.0, 0),
    ("gm=1m r=568.9k c=14.3p", "gain_db", 55.0, 55.2, 1),
    ("gm=1m r=10meg c=32.5p", "ugf_mhz", 4.8, 5.0, 0),
    ("gm=1m r=10meg c=31.2p", "ugf_mhz", 5.0, 5.2, 1),
    ("gm=1m r=10meg c=16p ro=4.6k", "pm_deg", 54.5, 55.0, 0),
    ("gm=1m r=10meg c=16p ro=4.5k", "pm_deg", 55.0, 55.5, 1),
    ("gm=1m r=10meg c=16p shiftp=-0.2805", "outp_v", 0.099, 0.1, 0),
    ("gm=1m r=10meg c=16p shiftn=-0.2805", "outn_v", 0.099, 0.1, 0),
    ("gm=1m r=10meg c=16p shiftp=0.2805", "outp_v", 0.66, 0.661, 0),
    ("gm=1m r=10meg c=16p shiftn=0.2805", "outn_v", 0.66, 0.661, 0),
    ("gm=1m r=10meg c=16p shiftp=-0.2795 shiftn=0.2795", "outp_v", 0.1, 0.101, 1),
    ("gm=1m r=10meg c=16p shiftp=0.2795 shiftn=-0.2795", "outn_v", 0.1, 0.101, 1),
])
def test_pass_just_past_each_limit(tmp_path, params, figure, lo, hi, passes):
    figures, log = run_deck(tmp_path, "loop_dm.sp", params)
    assert "rror" not in log
    assert lo <= figures[figure] <= hi
    assert figures["pass"] == passes


def test_positive_feedback_sign_prints_a_negative_gain(tmp_path):
    figures, _ = run_deck(tmp_path, "loop_dm.sp", GOOD + " sign=-1")
    assert figures["gain_db"] == pytest.approx(-76.97, abs=0.01)
    assert figures["pass"] == 0


def test_positive_feedback_below_unity_stays_negative(tmp_path):
    # |T| below 1 with the wrong sign: the gain printed must not turn positive.
    figures, _ = run_deck(tmp_path, "loop_dm.sp", "gm=0.05m r=10k c=16p sign=-1")
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("shiftp, shiftn", [(0.002, -0.001), (-0.001, 0.002)])
def test_offset_is_the_output_difference_with_its_sign(tmp_path, shiftp, shiftn):
    figures, log = run_deck(tmp_path, "offset.sp", f"{GOOD} shiftp={shiftp} shiftn={shiftn}")
    assert "rror" not in log
    assert figures["offset_mv"] == pytest.approx((shiftp - shiftn) * 1e3, abs=1e-3)


@pytest.mark.parametrize("deck", ["offset.sp", "loop_dm.sp", "loop_cm.sp", "loop_servo.sp", "loop_servo_fb.sp",
                                  "cm_step.sp", "startup.sp"])
def test_deck_without_the_ota_prints_no_figure(tmp_path, deck):
    # The stand-in's subcircuit name is wrong, so qfg_ota is missing.
    out = tmp_path / "run"
    out.mkdir()
    text = (BENCHES / deck).read_text().split("\n", 1)
    (out / "run.sp").write_text(text[0] + "\n.param vdd=0.76 t_ramp=10u\n" + text[1])
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert "rror" in log
    assert not re.search(r"^\w+ = \S", log, re.M)


@pytest.mark.parametrize("fsk, fsk3, ratio, passes", [
    ("0.99u", "0", 0.99, 1),
    ("1.01u", "0", 1.01, 0),
    ("0", "0.99u", 0.99, 1),
    ("0", "1.01u", 1.01, 0),
    ("0.49u", "0.5u", 0.99, 1),
    ("0.5u", "0.51u", 1.01, 0),
])
def test_fs_loop_reads_the_stand_in_ratio_and_fails_pass_past_one(tmp_path, fsk, fsk3, ratio, passes):
    # The stand-in's ratio is (fsk + fsk3) x 1 Mohm, through FG1/FG2, FG3/FG4 or both.
    figures, log = run_deck(tmp_path, "loop_dm.sp", GOOD, fsk=fsk, fsk3=fsk3)
    assert "rror" not in log
    assert figures["fs_loop"] == pytest.approx(ratio, abs=1e-4)
    assert figures["pass"] == passes


def test_loop_cm_reads_the_stand_in_loop_as_by_hand(tmp_path):
    # gcm rcm = 10 (20 dB) with a pole at 1/(2 pi 1 Mohm 159.15 nF) = 1.000 Hz:
    # |T| = 1 at 1 Hz x sqrt(10^2 - 1) = 9.950 Hz, where the phase is
    # -atan(9.950) = -84.26 degrees, so the margin is 95.74 degrees.
    figures, log = run_deck(tmp_path, "loop_cm.sp", GOOD + " gcm=10u rcm=1meg ccm=159.15n")
    assert "rror" not in log
    assert figures["cm_dc_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["cm_ugf_mhz"] * 1e6 == pytest.approx(9.950, rel=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(95.74, abs=0.2)


@pytest.mark.parametrize("gcm, crossing", [("0.9u", False), ("1.1u", True)])
def test_loop_cm_just_below_and_above_unity(tmp_path, gcm, crossing):
    # gcm rcm of 0.9 never reaches 0 dB: no crossover is printed and ngspice
    # says why, so the run is void and pm_cm fails. 1.1 crosses.
    figures, log = run_deck(tmp_path, "loop_cm.sp", f"{GOOD} gcm={gcm} rcm=1meg ccm=159.15n")
    assert ("cm_pm_deg" in figures) == crossing
    assert ("rror" in log) != crossing


def test_loop_cm_positive_feedback_prints_negative_figures(tmp_path):
    # gcm of the wrong sign: T(0) = -10, a latch, so both figures must fail their rows.
    figures, _ = run_deck(tmp_path, "loop_cm.sp", GOOD + " gcm=-10u rcm=1meg ccm=159.15n")
    assert figures["cm_dc_db"] == pytest.approx(-20.0, abs=0.02)
    assert figures["cm_pm_deg"] < 0


# DIFFERENTIAL SERVO
# The stand-in's main loop has A0 = gm R = 9 with its pole at 1.1 MHz, and its servo a pole at
# 1/(2 pi 1 Mohm 159.15 nF) = 1.000 Hz. In the unity-gain wiring the main loop is closed, and
# above the 0.16 Hz coupling corner of the inputs it divides the servo's gain by 1 + A0 = 10.
SERVO = "gm=1m r=9k c=16p rsv=1meg csv=159.15n"


def ngspice_error(log):
    # The figure cm_error_mv holds the word too.
    return bool(re.search(r"^\s*Error\b", log, re.M))


def spec_row(name):
    with open(ROOT / "signoff" / "qfg_ota_sky130.toml", "rb") as handle:
        return next(row for row in tomllib.load(handle)["spec"] if row["name"] == name)


def meets(name, value):
    row = spec_row(name)
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def test_loop_servo_reads_the_stand_in_servo_as_by_hand(tmp_path):
    # With the inputs on VCM the stand-in's main loop is open, so T = gsv rsv/(1 + jf/1 Hz) from DC:
    # 100 (40 dB) for gsv = 0.1 mS, |T| = 1 at sqrt(100^2 - 1) = 99.995 Hz, and the margin is
    # 180 - atan(99.995) = 90.57 degrees, less atan(99.995/79.6 MHz) for ro and the 2 pF load.
    figures, log = run_deck(tmp_path, "loop_servo.sp", SERVO + " gsv=0.1m")
    assert not ngspice_error(log)
    assert figures["servo_dc_db"] == pytest.approx(40.0, abs=0.02)
    assert figures["servo_ugf_hz"] == pytest.approx(99.995, rel=0.01)
    assert figures["servo_pm_deg"] == pytest.approx(90.57, abs=0.5)


@pytest.mark.parametrize("params, figure, lo, hi, passes", [
    ("gsv=0.199m", "servo_ugf_hz", 198.5, 199.5, True),
    ("gsv=0.201m", "servo_ugf_hz", 200.5, 201.5, False),
    ("gsv=0.1m ro=530meg", "servo_pm_deg", 60.4, 60.9, True),
    ("gsv=0.1m ro=570meg", "servo_pm_deg", 59.0, 59.5, False),
])
def test_loop_servo_just_past_each_limit(tmp_path, params, figure, lo, hi, passes):
    # Crossover: T = K/(1 + jf/1 Hz) with K = gsv 1 Mohm, so |T| = 1 at sqrt(K^2 - 1) Hz, 198.997 Hz
    # for K = 199 and 200.998 Hz for K = 201.
    # Margin: ro and the 2 pF load give a pole fp = 1/(2 pi ro 2 pF), 150.2 Hz for 530 Mohm and
    # 139.6 Hz for 570 Mohm. With K = 100 the crossover f solves f^2 (1 + f^2/fp^2) = K^2 (the
    # servo's pole at 1 Hz lies far below it), 86.6 and 85.3 Hz, where the margin is
    # 180 - atan(f) - atan(f/fp), 60.68 and 59.24 degrees.
    figures, log = run_deck(tmp_path, "loop_servo.sp", f"{SERVO} {params}")
    assert not ngspice_error(log)
    assert lo <= figures[figure] <= hi
    assert meets({"servo_ugf_hz": "servo_ugf", "servo_pm_deg": "servo_pm"}[figure], figures[figure]) == passes


def test_loop_servo_positive_feedback_prints_negative_figures(tmp_path):
    # gsv of the wrong sign: T(0) = -100, whose phase runs from 180 to 90.57 degrees at the
    # crossover, so the margin is 89.43 degrees, printed as -89.43, and the gain as -40 dB.
    figures, _ = run_deck(tmp_path, "loop_servo.sp", SERVO + " gsv=-0.1m")
    assert figures["servo_dc_db"] == pytest.approx(-40.0, abs=0.02)
    assert figures["servo_pm_deg"] == pytest.approx(-89.43, abs=0.5)
    assert not meets("servo_pm", figures["servo_pm_deg"])


@pytest.mark.parametrize("gsv, crossing", [("0.9u", False), ("1.1u", True)])
def test_loop_servo_just_below_and_above_unity(tmp_path, gsv, crossing):
    # gsv rsv of 0.9 never reaches 0 dB: no crossover, no margin, and ngspice says why, so the
    # run is void. 1.1 crosses near 0.46 Hz.
    figures, log = run_deck(tmp_path, "loop_servo.sp", f"{SERVO} gsv={gsv}")
    assert ("servo_ugf_hz" in figures) == crossing
    assert ("servo_pm_deg" in figures) == crossing
    assert ngspice_error(log) != crossing


def test_loop_servo_fb_reads_the_stand_in_servo_as_by_hand(tmp_path):
    # gsv rsv = 1000 (60 dB at 1 uHz, below the coupling corner), so T = 100/(1 + jf/1 Hz) above
    # it: |T| = 1 at sqrt(100^2 - 1) = 99.995 Hz, where the servo's pole turns the phase by
    # -atan(99.995) = -89.427 degrees. The division's lag (1 + jf/0.159 Hz)/(1 + jf/0.0159 Hz)
    # adds atan(628.3) - atan(6283) = -0.082 degrees there, so the margin is 90.49 degrees.
    figures, log = run_deck(tmp_path, "loop_servo_fb.sp", SERVO + " gsv=1m")
    assert not ngspice_error(log)
    assert figures["servo_fb_dc_db"] == pytest.approx(60.0, abs=0.02)
    assert figures["servo_fb_ugf_hz"] == pytest.approx(99.995, rel=0.01)
    assert figures["servo_fb_pm_deg"] == pytest.approx(90.49, abs=0.5)


@pytest.mark.parametrize("params, figure, lo, hi, passes", [
    ("gsv=1.155m ro=3.06g", "servo_fb_pm_deg", 60.3, 60.8, True),
    ("gsv=1.167m ro=3.19g", "servo_fb_pm_deg", 59.2, 59.7, False),
])
def test_loop_servo_fb_just_past_each_limit(tmp_path, params, figure, lo, hi, passes):
    # The margin against 60 degrees, the bound of the servo's own margin (servo_pm); servo_fb_pm's
    # row asks 45, which both cases meet (the cases at 45 follow). ro and the 3 pF on each output (the load and the input's 1 pF) give a pole that
    # the main loop pushes out by 1 + A0, to 10/(2 pi ro 3 pF) = 173.4 Hz for 3.06 Gohm and
    # 166.3 Hz for 3.19 Gohm. K = 115.5 and 116.7 put the crossover at 100 Hz, where the margin
    # is 180 - 89.43 - 0.08 - atan(100/173.4) = 60.52 and 180 - 89.43 - 0.08 - atan(100/166.3) =
    # 59.47 degrees.
    figures, log = run_deck(tmp_path, "loop_servo_fb.sp", f"{SERVO} {params}")
    assert not ngspice_error(log)
    assert lo <= figures[figure] <= hi
    assert (figures[figure] >= 60) == passes
    assert meets("servo_fb_pm", figures[figure])


@pytest.mark.parametrize("params, lo, hi, passes", [
    ("gsv=1.4142m ro=5.305g", 45.3, 45.8, True),
    ("gsv=1.4396m ro=5.494g", 44.3, 44.8, False),
])
def test_loop_servo_fb_just_past_its_row(tmp_path, params, lo, hi, passes):
    # servo_fb_pm's row asks 45 degrees. As above, ro and 3 pF give a pole pushed out by 1 + A0, to
    # 10/(2 pi ro 3 pF) = 100.0 Hz for 5.305 Gohm and 96.57 Hz for 5.494 Gohm (tan 46 degrees =
    # 1.0355). K = 100 sqrt(1 + (100/fp)^2) = 141.42 and 143.96 puts the crossover at 100 Hz, where
    # the margin is 180 - 89.43 - 0.08 - 45.00 = 45.49 and 180 - 89.43 - 0.08 - 46.00 = 44.49
    # degrees; ngspice reads 0.1 degrees more in both.
    figures, log = run_deck(tmp_path, "loop_servo_fb.sp", f"{SERVO} {params}")
    assert not ngspice_error(log)
    assert figures["servo_fb_ugf_hz"] == pytest.approx(100, rel=0.01)
    assert lo <= figures["servo_fb_pm_deg"] <= hi
    assert meets("servo_fb_pm", figures["servo_fb_pm_deg"]) == passes


def test_loop_servo_fb_positive_feedback_prints_negative_figures(tmp_path):
    # gsv of the wrong sign: T(0) = -1000, whose phase runs from 180 to 90.49 degrees at the
    # crossover, so the margin is 180 - 90.49 = 89.51 degrees, printed as -89.51, which fails
    # its row, and the gain is printed as -60 dB.
    figures, _ = run_deck(tmp_path, "loop_servo_fb.sp", SERVO + " gsv=-1m")
    assert figures["servo_fb_dc_db"] == pytest.approx(-60.0, abs=0.02)
    assert figures["servo_fb_pm_deg"] == pytest.approx(-89.51, abs=0.5)
    assert not meets("servo_fb_pm", figures["servo_fb_pm_deg"])


@pytest.mark.parametrize("gsv, crossing", [("0.9u", False), ("1.1u", True)])
def test_loop_servo_fb_just_below_and_above_unity(tmp_path, gsv, crossing):
    # gsv rsv of 0.9 is the servo's largest gain, at DC, so |T| never reaches 0 dB: no crossover,
    # no margin, and ngspice says why, so the run is void. 1.1 crosses near the coupling corner.
    figures, log = run_deck(tmp_path, "loop_servo_fb.sp", f"{SERVO} gsv={gsv}")
    assert ("servo_fb_ugf_hz" in figures) == crossing
    assert ("servo_fb_pm_deg" in figures) == crossing
    assert ngspice_error(log) != crossing


# COMMON-MODE STEP
# VCM steps from VDD/2 - 50 mV to VDD/2. The stand-in's common-mode loop has K = gcm rcm = 9
# and tau = rcm ccm, so it closes with a time constant tau/(1 + K) and leaves an error of
# (shiftp + shiftn)/2/(1 + K) against VCM. Each output ends at VDD/2 + shift - K times that
# error, 0.38 V + 0.55 shiftp - 0.45 shiftn for OUTP at 0.76 V. Just after the step the common
# mode lies 50 mV x K/(1 + K) = 45 mV below its final value, whatever the shifts.
CM_LOOP = "gm=1m r=10meg c=16p gcm=9u rcm=1meg"
RAILED = "an output ends within 0.1 V of a rail"


def test_cm_step_reads_the_stand_in_loop_as_by_hand(tmp_path):
    # tau = 10 us, so the loop closes with 1 us, and the 45 mV fall to 10 mV after
    # 1 us x ln(4.5) = 1.504 us. The shifts average 20 mV, so the error is 2 mV.
    figures, log = run_deck(tmp_path, "cm_step.sp", CM_LOOP + " ccm=10p shiftp=0.03 shiftn=0.01")
    assert not ngspice_error(log)
    assert figures["cm_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["cm_settle_us"] == pytest.approx(1.504, rel=0.01)
    assert figures["outp_end_v"] == pytest.approx(0.392, abs=1e-4)
    assert figures["outn_end_v"] == pytest.approx(0.372, abs=1e-4)
    assert meets("cm_error", figures["cm_error_mv"])


def test_cm_step_right_half_plane_pole_fails_the_run(tmp_path):
    # gcm and rcm both negative: T(s) = 9/(1 - s 10 us), whose closed loop has a pole at
    # +1e6 /s, so both outputs run to the clamp of the stand-in, on a rail.
    figures, log = run_deck(tmp_path, "cm_step.sp", "gm=1m r=10meg c=16p gcm=-9u rcm=-1meg ccm=10p")
    assert RAILED in log
    assert "cm_error_mv" not in figures and "cm_settle_us" not in figures
    assert min(figures["outp_end_v"], figures["outn_end_v"]) < 0.1 or \
        max(figures["outp_end_v"], figures["outn_end_v"]) > 0.66


@pytest.mark.parametrize("shift, error_mv, passes", [
    (0.101, 10.1, False),
    (0.099, 9.9, True),
    (-0.101, -10.1, False),
    (-0.099, -9.9, True),
])
def test_cm_error_just_past_each_limit(tmp_path, shift, error_mv, passes):
    # Both shifts equal, so the error is shift/(1 + K) = shift/10.
    figures, log = run_deck(tmp_path, "cm_step.sp", f"{CM_LOOP} ccm=10p shiftp={shift} shiftn={shift}")
    assert not ngspice_error(log)
    assert figures["cm_error_mv"] == pytest.approx(error_mv, abs=0.01)
    assert meets("cm_error", figures["cm_error_mv"]) == passes


@pytest.mark.parametrize("params, output, volts, railed", [
    ("shiftp=-0.51091", "outp_end_v", 0.099, True),
    ("shiftp=-0.50727", "outp_end_v", 0.101, False),
    ("shiftp=0.51091", "outp_end_v", 0.661, True),
    ("shiftp=0.50727", "outp_end_v", 0.659, False),
    ("shiftn=-0.51091", "outn_end_v", 0.099, True),
    ("shiftn=-0.50727", "outn_end_v", 0.101, False),
    ("shiftn=0.51091", "outn_end_v", 0.661, True),
    ("shiftn=0.50727", "outn_end_v", 0.659, False),
])
def test_cm_step_output_at_a_rail_fails_the_run(tmp_path, params, output, volts, railed):
    # One shift alone: that output ends at 0.38 V + 0.55 shift, the other at 0.38 V - 0.45 shift,
    # so only the first comes near a rail (0.1 V from VSS, or from VDD at 0.76 V).
    figures, log = run_deck(tmp_path, "cm_step.sp", f"{CM_LOOP} ccm=10p {params}")
    assert figures[output] == pytest.approx(volts, abs=2e-4)
    assert (RAILED in log) == railed
    assert ("cm_error_mv" in figures) != railed
    assert ngspice_error(log) == railed


@pytest.mark.parametrize("ccm, drift_mv, settled", [("190p", 0.975, True), ("200p", 1.049, False)])
def test_cm_step_still_moving_at_the_end_fails_the_run(tmp_path, ccm, drift_mv, settled):
    # tau/(1 + K) of 19 and 20 us: over the last 5 us (45 to 50 us after the step) the common
    # mode moves 45 mV x (exp(-45/19) - exp(-50/19)) = 0.975 mV and 45 mV x (exp(-2.25) -
    # exp(-2.5)) = 1.049 mV, against 1 mV.
    figures, log = run_deck(tmp_path, "cm_step.sp", f"{CM_LOOP} ccm={ccm}")
    assert figures["cm_drift_mv"] == pytest.approx(drift_mv, abs=0.005)
    assert ("cm_error_mv" in figures) == settled
    assert ngspice_error(log) != settled


def test_cm_step_measure_that_finds_nothing_fails_the_run(tmp_path):
    # No common-mode loop: the outputs never follow VCM, so the common mode never leaves the
    # band around its final value, the settling measure finds nothing and the run is void.
    figures, log = run_deck(tmp_path, "cm_step.sp", "gm=1m r=10meg c=16p")
    assert "settle_at" in log and ngspice_error(log)
    assert "cm_settle_us" not in figures


# STARTUP
# With kupp = kupn = k the stand-in's outputs approach their DC values (0.38 V at 0.76 V) as
# k VDD exp(-t/tup) once the supplies are up, so they enter the 10 mV band for good at
# tup ln(76 k). The common-mode loop is off, so nothing else moves them.
UP = "gm=1m r=10meg c=16p kupp=1 kupn=1"
NOT_BACK = "an output ends more than 0.01 V off its DC value"


@pytest.mark.parametrize("init", [None, "hsa"])
def test_startup_reads_the_stand_in_as_by_hand(tmp_path, init):
    # tup = 0.2309 s: 0.2309 s x ln(76) = 999.96 ms, with ngspice's own behaviour and with
    # ngbehavior=hsa, which the sign-off sets for sky130A (tests/cases/benches/hsa).
    figures, log = run_deck(tmp_path, "startup.sp", UP + " tup=0.2309", init=init)
    assert not ngspice_error(log)
    assert figures["outp_dc_v"] == pytest.approx(0.38, abs=1e-6)
    assert figures["outn_dc_v"] == pytest.approx(0.38, abs=1e-6)
    assert figures["settle_ms"] == pytest.approx(0.2309 * math.log(76) * 1e3, abs=0.5)


def test_startup_after_a_slow_ramp_counts_from_its_start(tmp_path):
    # A ramp of 1 ms leaves VDD - u behind the 10 us ramp by about half the ramp, 0.5 ms.
    figures, log = run_deck(tmp_path, "startup.sp", UP + " tup=0.2309", t_ramp="1m")
    assert not ngspice_error(log)
    assert figures["settle_ms"] == pytest.approx(0.2309 * math.log(76) * 1e3 + 0.5, abs=0.5)


@pytest.mark.parametrize("tup, settle_ms, passes", [("0.2332", 1009.9, False), ("0.2286", 990.0, True)])
def test_startup_just_past_its_row(tmp_path, tup, settle_ms, passes):
    figures, log = run_deck(tmp_path, "startup.sp", f"{UP} tup={tup}")
    assert not ngspice_error(log)
    assert figures["settle_ms"] == pytest.approx(settle_ms, abs=0.5)
    assert meets("startup", figures["settle_ms"]) == passes


@pytest.mark.parametrize("slow", ["kupp=1 kupn=0.5", "kupp=0.5 kupn=1"])
def test_startup_waits_for_the_slower_output(tmp_path, slow):
    # The stand-in's main loop takes part of the difference between the two outputs' lags, so the
    # figure lies between those of k = 0.75 and k = 1 (933.8 and 1000.0 ms) and is the same in
    # either order.
    figures, log = run_deck(tmp_path, "startup.sp", f"gm=1m r=10meg c=16p {slow} tup=0.2309")
    assert not ngspice_error(log)
    assert figures["settle_ms"] == pytest.approx(933.8, abs=0.5)


@pytest.mark.parametrize("tup, back", [("0.344", True), ("0.3487", False)])
def test_startup_output_off_its_dc_value_at_the_end_fails_the_run(tmp_path, tup, back):
    # The run ends at 1.5 s: tup ln(76) is 1489.8 ms for 0.344 s and 1510.1 ms for 0.3487 s.
    figures, log = run_deck(tmp_path, "startup.sp", f"{UP} tup={tup}")
    assert (NOT_BACK in log) != back
    assert ("settle_ms" in figures) == back
    assert ngspice_error(log) != back


@pytest.mark.parametrize("start, started", [("0.9m", True), ("1.1m", False), ("{vdd}", False)])
def test_startup_from_a_supply_already_up_fails_the_run(tmp_path, start, started):
    # Copies of the deck whose VDD starts 0.9 mV and 1.1 mV up, against 1 mV, and at its final
    # value, as a run from the operating point would.
    text = (BENCHES / "startup.sp").read_text()
    ramp = "pwl(0 0 {t_ramp} {vdd})"
    assert ramp in text
    deck = tmp_path / "startup_up.sp"
    deck.write_text(text.replace(ramp, f"pwl(0 {start} {{t_ramp}} {{vdd}})"))
    figures, log = run_deck(tmp_path, deck, UP + " tup=0.2309")
    assert ("the run did not start from 0 V" in log) != started
    assert ngspice_error(log) != started


@pytest.mark.parametrize("shift, started", [("shiftp=0.9m", True), ("shiftp=1.1m", False),
                                            ("shiftn=0.9m", True), ("shiftn=1.1m", False)])
def test_startup_with_an_output_off_0v_at_the_start_fails_the_run(tmp_path, shift, started):
    # At t = 0 VDD and u are 0, so each output starts at its shift alone.
    figures, log = run_deck(tmp_path, "startup.sp", f"{UP} tup=0.2309 {shift}")
    assert ("the run did not start from 0 V" in log) != started
    assert ngspice_error(log) != started


def test_startup_without_its_ramp_prints_no_figure(tmp_path):
    # The row gives t_ramp; a run without it is void.
    figures, log = run_deck(tmp_path, "startup.sp", UP + " tup=0.2309")
    deck = tmp_path / "run" / "run.sp"
    deck.write_text(deck.read_text().replace(" t_ramp=10u", ""))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert "t_ramp" in log and "rror" in log
    assert not re.search(r"^settle_ms = ", log, re.M)


def test_startup_that_never_comes_up_fails_the_run(tmp_path):
    # tup = 10 s: the outputs are still 0.65 V under their DC values at the end.
    figures, log = run_deck(tmp_path, "startup.sp", f"{UP} tup=10")
    assert NOT_BACK in log and ngspice_error(log)
    assert "settle_ms" not in figures
    assert figures["outp_end_v"] == pytest.approx(0.38 - 0.76 * math.exp(-0.15), abs=2e-3)

# SOLVER SETTINGS
# gmin is stated once for each kit, in its configuration, a hundred times below the least
# conductance of the QFG bias elements in the sizing code's output.
@pytest.mark.parametrize("config, kit", [("qfg_ota_sky130", "sky130A"), ("qfg_ota_ihp", "ihp-sg13g2")])
def test_gmin_stands_a_hundred_times_below_the_least_element(config, kit):
    with open(ROOT / "signoff" / f"{config}.toml", "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    gmin = float(re.search(r"\bgmin=(\S+)", options).group(1))
    with open(ROOT / "sizing" / "sizes" / f"{kit}.toml", "rb") as handle:
        least = tomllib.load(handle)["elements"]["least_g_s"]
    assert gmin <= least / 100


def test_no_deck_sets_its_own_gmin():
    for deck in BENCHES.glob("*.sp"):
        assert not re.search(r"(?im)^\.options?\b.*\bgmin", deck.read_text()), deck.name
