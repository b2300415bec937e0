#!/usr/bin/env python3
"""Sizes the QFG OTA from the gm/ID tables and checks every budget at every corner."""
import argparse
import csv
import json
import math
import pathlib
import sys
import tomllib
from dataclasses import dataclass

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE / "gmid"))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from table import read_table  # noqa: E402
from sizing.budget import Budget, SizingError, saturation, worst  # noqa: E402
from sizing import elements as bias_elements  # noqa: E402
from sizing import loops as output_loops  # noqa: E402

UT_27 = 0.02585


# TABLES
class Tables:
    """Curves of one kit's sweep, each a list of points in rising VGS for one device, L, corner,
    temperature and VDS."""

    def __init__(self, rows):
        self.curves = {}
        for row in rows:
            key = (row["device"], float(row["l_um"]), row["corner"], int(float(row["temp"])), float(row["vds"]))
            w = float(row["w_um"])
            point = {"vgs": float(row["vgs"]), "id_w": float(row["id"]) / w, "gm_id": float(row["gm_id"]),
                     "gm_gds": float(row["gm_gds"]), "cgg_w": float(row["cgg"]) / w}
            self.curves.setdefault(key, []).append(point)
        for points in self.curves.values():
            points.sort(key=lambda p: p["vgs"])

    def curve(self, device, l, corner, temp, vds):
        key = (device, float(l), corner, int(temp), float(vds))
        if key not in self.curves:
            raise SizingError(f"no table for {device} L = {l} um at {corner}, {temp} C, VDS = {vds} V")
        return self.curves[key]

    def at_density(self, device, l, corner, temp, vds, id_w):
        """The point where the current density is id_w (A/um), interpolated in log(ID)."""
        points = self.curve(device, l, corner, temp, vds)
        target = math.log(id_w)
        first = points[0]
        if target < math.log(first["id_w"]):
            # Below the sweep the device is deep in weak inversion, where gm/ID holds and VGS falls
            # by 1/(gm/ID) a neper of current. A diode read here sits at a few tens of mV.
            point = dict(first, id_w=id_w)
            point["vgs"] = first["vgs"] + (target - math.log(first["id_w"])) / first["gm_id"]
            return point
        for low, high in zip(points, points[1:]):
            a, b = math.log(low["id_w"]), math.log(high["id_w"])
            if a <= target <= b and b > a:
                return _between(low, high, (target - a) / (b - a))
        raise SizingError(f"{id_w:.3g} A/um is outside the table of {device} L = {l} um at {corner}, {temp} C")

    def at_vds(self, device, l, corner, temp, vds, id_w):
        """at_density between the tables' VDS steps: gm/gds (so gds) in log, the rest linearly; below
        the first step or above the last the step's own point."""
        steps = sorted({key[4] for key in self.curves if key[:4] == (device, float(l), corner, int(temp))})
        if not steps:
            raise SizingError(f"no table for {device} L = {l} um at {corner}, {temp} C")
        if vds <= steps[0] or vds >= steps[-1]:
            return self.at_density(device, l, corner, temp, steps[0] if vds <= steps[0] else steps[-1], id_w)
        low = max(v for v in steps if v <= vds)
        high = min(v for v in steps if v > vds)
        a = self.at_density(device, l, corner, temp, low, id_w)
        b = self.at_density(device, l, corner, temp, high, id_w)
        t = (vds - low) / (high - low)
        point = {name: a[name] + t * (b[name] - a[name]) for name in a}
        point["gm_gds"] = math.exp(math.log(a["gm_gds"]) + t * (math.log(b["gm_gds"]) - math.log(a["gm_gds"])))
        point["id_w"] = id_w
        return point

    def at_gm_id(self, device, l, corner, temp, vds, gm_id):
        """The point where gm/ID is gm_id, which falls as VGS rises."""
        points = self.curve(device, l, corner, temp, vds)
        for low, high in zip(points, points[1:]):
            if low["gm_id"] >= gm_id >= high["gm_id"] and low["gm_id"] > high["gm_id"]:
                return _between(low, high, (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"]))
        raise SizingError(f"gm/ID of {gm_id} is outside the table of {device} L = {l} um at {corner}, {temp} C")


def _between(low, high, t):
    point = {name: low[name] + t * (high[name] - low[name]) for name in low}
    point["id_w"] = math.exp(math.log(low["id_w"]) + t * (math.log(high["id_w"]) - math.log(low["id_w"])))
    return point


def load_tables(path):
    try:
        return Tables(read_table(path))
    except (OSError, ValueError, KeyError) as error:
        raise SizingError(f"{path}: {error}") from error


TOPOLOGY_KEYS = ("load", "cascode_n", "cascode_p")


# DEVICES
@dataclass
class Role:
    name: str
    device: str
    l: float
    vds: float
    w: float
    units: int
    current: float              # A, at which the width was picked
    gm_id: float


class Sizer:
    def __init__(self, kit, plan, tables, pseudo_res_rows=None):
        self.kit = kit
        self.plan = plan
        self.kit_plan = plan["kits"][kit]
        self.limits = plan["limits"]
        self.corners = {name: tuple(value) for name, value in plan["corners"].items()}
        self.tables = tables
        self.pseudo_res_rows = pseudo_res_rows or []
        # A kit's topology may add cascodes and a tracking first-stage load (revision R2), and may
        # give capacitors of its own in place of the plan's.
        self.topology = self.kit_plan.get("topology", {})
        for key in self.topology:
            if key not in TOPOLOGY_KEYS:
                raise SizingError(f"{kit}: unknown topology key {key!r}")
        if self.topology.get("load", "diode") not in ("diode", "tracking"):
            raise SizingError(f"{kit}: the first-stage load is 'diode' or 'tracking', not {self.topology['load']!r}")
        caps = dict(plan["capacitors"], **self.kit_plan.get("capacitors", {}))
        self.c = {name: value * 1e-15 for name, value in caps.items()}
        currents = plan["currents"]
        self.i1 = currents["i1_ua"] * 1e-6
        self.i_out = currents["i_out_ua"] * 1e-6
        self.i_cm = currents["i_cm_pair_ua"] * 1e-6
        self.i_bias_unit = currents["i_bias_unit_ua"] * 1e-6

    def device(self, kind):
        return self.kit_plan["nmos" if kind == "n" else "pmos"]

    def size(self, name, current, gm_id=None):
        if name not in self.kit_plan["roles"]:
            raise SizingError(f"{self.kit}: the plan has no role {name}")
        spec = self.kit_plan["roles"][name]
        device = self.device(spec["type"])
        gm_id = gm_id or spec["gm_id"]
        point = self.tables.at_gm_id(device, spec["l"], "tt", 27, spec["vds"], gm_id)
        step = spec.get("step", 1)
        units = step * max(1, round(current / point["id_w"] / spec["unit_w"] / step))
        return Role(name, device, spec["l"], spec["vds"], units * spec["unit_w"], units, current, gm_id)

    def size_m9(self):
        """M9 at the first of its gm/ID steps whose gate node keeps the DC loop's sink its room at
        every corner; the last step where none does."""
        spec = self.kit_plan["roles"]["m9"]
        self.m9_tried = []
        for gm_id in spec.get("gm_id_steps", [spec["gm_id"]]):
            role = self.size("m9", self.i_out, gm_id)
            room = {c: self.corners[c][1] - self.op(role, self.i_out, c)["vgs"] for c in self.corners}
            least = worst("room of M9's gate node", room, self.limits["vb9_room_min_v"], "min", "V")
            self.m9_tried.append((gm_id, role.w, least.value, least.where, least.passed))
            if least.passed:
                break
        return role

    def tracking(self, m3, i3, i5):
        """M5 of M3's unit and length at M3's current density, so that gm3/gm5 is a count ratio."""
        spec = self.kit_plan["roles"]["m3"]
        step = spec.get("step", 1)
        units = step * max(1, round(m3.units * i5 / i3 / step))
        w = units * spec["unit_w"]
        vds = self.kit_plan["roles"]["m5"]["vds"]
        point = self.tables.at_density(m3.device, m3.l, "tt", 27, vds, i5 / w)
        return Role("m5", m3.device, m3.l, vds, w, units, i5, round(point["gm_id"], 1))

    def cascodes(self):
        """The cascode roles and their bias diodes that the kit's topology asks for."""
        roles = {}
        for side, name, diode in (("cascode_n", "mc7", "dc7"), ("cascode_p", "mc9", "dc9")):
            spec = self.topology.get(side)
            if not spec:
                continue
            missing = {"k", "feed_units"} - set(spec)
            unknown = set(spec) - {"k", "feed_units", "diode_l"}
            if missing or unknown:
                raise SizingError(f"{self.kit}: {side} needs k and feed_units and may give diode_l "
                                  f"(missing {sorted(missing)}, unknown {sorted(unknown)})")
            cascode = self.size(name, self.i_out)
            feed = spec["feed_units"] * self.i_bias_unit
            # the diode's current over W/L is k times the cascode's
            l = spec.get("diode_l", cascode.l)
            w = round(feed / (spec["k"] * self.i_out / cascode.w) * l / cascode.l, 2)
            if w <= 0:
                raise SizingError(f"{self.kit}: the {side} diode has no width")
            point = self.tables.at_density(cascode.device, l, "tt", 27, 0.4, feed / w)
            roles[name] = cascode
            roles[diode] = Role(diode, cascode.device, l, 0.4, w, 1, feed, round(point["gm_id"], 1))
        return roles

    def op(self, role, current, corner, vds=None):
        """The device's small-signal figures at the corner, at the role's VDS or at vds, which is read
        between the tables' VDS steps (gds in log, the rest linearly) and held at the first or last."""
        process, _, temp = self.corners[corner]
        if vds is None:
            point = self.tables.at_density(role.device, role.l, process, temp, role.vds, current / role.w)
        else:
            point = self.tables.at_vds(role.device, role.l, process, temp, vds, current / role.w)
        gm = point["gm_id"] * current
        return {"vgs": point["vgs"], "gm": gm, "gds": gm / point["gm_gds"], "cgg": point["cgg_w"] * role.w,
                "gm_id": point["gm_id"]}

    # FIRST STAGE
    def first_stage(self, roles, i3, corner):
        """M1, M3 and M5 at the corner, each at its own drain-source: M5 a diode at its VSG, M3 beside it
        on VO1, M1 from VO1 down to the tail, which the VB1 replica holds at vtail_min_v. The ratio is
        the positive feedback's transconductance over every conductance on VO1, as loop_dm's fs_loop
        reads it, and I5 is what M3 leaves of I1 (the schematic has no floor current under M5)."""
        _, vdd, _ = self.corners[corner]
        i5 = self.i1 - i3
        if i5 <= 0:
            raise SizingError(f"I3 of {i3 * 1e6:.3g} uA leaves M5 no current")
        vsg5 = self.op(roles["m5"], i5, corner)["vgs"]
        m5 = self.op(roles["m5"], i5, corner, vds=vsg5)
        m3 = self.op(roles["m3"], i3, corner, vds=vsg5)
        m1 = self.op(roles["m1"], self.i1, corner, vds=vdd - vsg5 - self.limits["vtail_min_v"])
        c_t = self.c["c_g"] + self.c["c_f1"] + m1["cgg"]
        a = self.c["c_f1"] / c_t
        alpha3 = self.c["c_f3"] / (self.c["c_f3"] + m3["cgg"])
        g_vo1 = m5["gm"] + m5["gds"] + m3["gds"] + m1["gds"]
        ratio = (alpha3 * m3["gm"] + a * m1["gm"]) / g_vo1
        return {"i5": i5, "m1": m1, "m3": m3, "m5": m5, "c_t": c_t, "ratio": ratio, "att": self.c["c_g"] / c_t,
                "g_vo1": g_vo1, "alpha3": alpha3, "a": a}

    def mirror_sigma(self, role, current, corner):
        """Relative sigma of a mirror's output current, reference and output both counted."""
        avt = self.kit_plan["avt_n" if role.device == self.kit_plan["nmos"] else "avt_p"] * 1e-3
        point = self.op(role, current, corner)
        return point["gm_id"] * avt / math.sqrt(role.w * role.l) * math.sqrt(2)

    def ratio_3sigma(self, roles, i3, corner):
        stage = self.first_stage(roles, i3, corner)
        s1 = self.mirror_sigma(roles["mirror_n"], 2 * self.i1, corner)
        s3 = self.mirror_sigma(roles["mirror_p"], i3, corner)
        spread = 3 * math.hypot(self.i1 * s1, i3 * s3)
        if spread >= stage["i5"]:
            return math.inf
        return stage["ratio"] * stage["i5"] / (stage["i5"] - spread)

    def cold(self):
        return [name for name, (_, _, temp) in self.corners.items() if temp == -40]

    # SIZING
    def run(self):
        """M1 at the first gm/ID step whose VB1 replica has its feed, then the largest I3/I1 step
        within the ratio bounds."""
        steps = self.kit_plan["roles"]["m1"].get("gm_id_steps", [self.kit_plan["roles"]["m1"]["gm_id"]])
        self.m1_tried = []
        for gm_id in steps:
            result = self.run_at(gm_id)
            feed = next(b for b in result[2] if b.key == "replica_feed_min_v")
            self.m1_tried.append((gm_id, result[1]["m1"].w, feed.value, feed.where, feed.passed))
            if feed.passed:
                break
        self.roles = result[1]
        return result

    def run_at(self, m1_gm_id):
        roles = {"m1": self.size("m1", self.i1, m1_gm_id),
                 "m5": self.size("m5", self.i1),
                 "m7": self.size("m7", self.i_out),
                 "m9": self.size_m9(),
                 "mirror_n": self.size("mirror_n", 2 * self.i1),
                 "m13": self.size("m13", self.i_cm)}
        roles.update(self.cascodes())
        tracking = self.topology.get("load", "diode") == "tracking"
        limits = self.limits
        chosen, tried = None, []
        for share in self.plan["currents"]["i3_share_steps"]:
            i3 = share * self.i1
            trial = dict(roles, m3=self.size("m3", i3), mirror_p=self.size("mirror_p", i3))
            if tracking:
                trial["m5"] = self.tracking(trial["m3"], i3, self.i1 - i3)
            ratio = max(self.first_stage(trial, i3, c)["ratio"] for c in self.corners)
            spread = max(self.ratio_3sigma(trial, i3, c) for c in self.cold())
            i5_share = (self.i1 - i3) / self.i1
            ok = ratio <= limits["ratio_max"] and spread < limits["ratio_3sigma_max"] and \
                i5_share >= limits["i5_min_share"]
            tried.append((share, ratio, spread, ok))
            if ok:
                chosen = (share, trial)
        if chosen is None:
            share = self.plan["currents"]["i3_share_steps"][0]
            chosen = (share, dict(roles, m3=self.size("m3", share * self.i1),
                                  mirror_p=self.size("mirror_p", share * self.i1)))
            if tracking:
                i3 = share * self.i1
                chosen[1]["m5"] = self.tracking(chosen[1]["m3"], i3, self.i1 - i3)
        share, roles = chosen
        return share, roles, self.budgets(roles, share * self.i1), tried

    def figures(self, roles, i3):
        """Reported figures that no limit judges: the stage gains, the QFG attenuation and the
        corners at 85 C, the output stage's with its factor 1 + gm7/gds (a diode-returned M7)."""
        out = []
        for corner in ("tt", "ff_hot"):
            stage = self.first_stage(roles, i3, corner)
            out.append((f"gain at {corner}", self.gain_db(roles, i3, corner), "dB", corner))
            out.append((f"first-stage ratio at {corner}", stage["ratio"], "", corner))
            out.append((f"unity-gain frequency at {corner}", self.ugf_hz(roles, i3, corner) / 1e6, "MHz", corner))
        tt = self.first_stage(roles, i3, "tt")
        out.append(("QFG attenuation C_G/C_T of M1", tt["att"], "", "tt"))
        out.append(("C_T of M1's floating gate", tt["c_t"] * 1e15, "fF", "tt"))
        corner, where = self.qfg_corner(tt["c_t"], 85)
        out.append(("QFG high-pass corner at 85 C", corner, "Hz", where))
        hot = self.op(roles["m7"], self.i_out, "ss_hot"), self.op(roles["m9"], self.i_out, "ss_hot")
        c_t7 = self.c["c_g5"] + hot[0]["cgg"]
        factor = 1 + hot[0]["gm"] / (hot[0]["gds"] + hot[1]["gds"])
        base, where = self.qfg_corner(c_t7, 85)
        out.append(("output-stage corner at 85 C, with 1 + gm7/gds", base * factor, "Hz",
                     f"ss_hot devices, factor {factor:.1f}, {where}"))
        return out

    def budgets(self, roles, i3):
        limits = self.limits
        corners = list(self.corners)
        stage = {c: self.first_stage(roles, i3, c) for c in corners}
        top = {c: stage[c] for c in ("ss_cold", "sf_cold", "fs_cold")}
        out = []
        out.append(worst("first-stage ratio", {c: s["ratio"] for c, s in stage.items()},
                         limits["ratio_max"], "max", key="ratio_max"))
        out.append(worst("ratio at 3 sigma of mirror mismatch", {c: self.ratio_3sigma(roles, i3, c)
                                                                  for c in self.cold()},
                         limits["ratio_3sigma_max"], "max", key="ratio_3sigma_max"))
        out.append(worst("I5 over I1", {c: s["i5"] / self.i1 for c, s in stage.items()},
                         limits["i5_min_share"], "min", key="i5_min_share"))
        # B1, at the largest I5
        vsg5 = {c: s["m5"]["vgs"] for c, s in top.items()}
        vdd = {c: self.corners[c][1] for c in top}
        out.append(worst("VSG5 + headroom against VDD", {c: vsg5[c] + limits["vsg5_headroom_v"] - vdd[c]
                                                         for c in top}, 0.0, "max", "V", "vsg5_headroom_v"))
        out.append(worst("M1 drain-source", {c: vdd[c] - vsg5[c] - limits["vtail_min_v"] for c in top},
                         limits["vds1_min_v"], "min", "V", "vds1_min_v"))
        # S4, the M1 diode copy on a tail copy, fed from a pMOS mirror
        vb1 = {c: s["m1"]["vgs"] + limits["vtail_min_v"] for c, s in top.items()}
        out.append(worst("pMOS feed of the VB1 replica", {c: vdd[c] - vb1[c] for c in top},
                         limits["replica_feed_min_v"], "min", "V", "replica_feed_min_v"))
        # B2, at every corner
        gain = {c: self.gain_db(roles, i3, c) for c in corners}
        out.append(worst("gain, least corner", gain, limits["gain_min_db"], "min", "dB", "gain_min_db"))
        # R2: the first-stage diode saturated, the output stage's headroom and its range
        process_temp = {c: self.corners[c][2] for c in corners}
        out.append(worst("M5 diode's VSG over its saturation",
                         {c: s["m5"]["vgs"] - saturation(s["m5"], process_temp[c]) for c, s in stage.items()},
                         limits["saturation_margin_v"], "min", "V", "saturation_margin_v"))
        o = {c: self.output_stage(roles, c) for c in corners}
        out.append(worst("room of M9's gate node", {c: self.corners[c][1] - o[c]["m9"]["vgs"] for c in corners},
                         limits["vb9_room_min_v"], "min", "V", "vb9_room_min_v"))
        out.append(worst("output range below VCM", {c: o[c]["vcm"] - o[c]["low"] for c in corners},
                         limits["out_swing_min_v"], "min", "V", "out_swing_min_v"))
        out.append(worst("output range above VCM", {c: o[c]["high"] - o[c]["vcm"] for c in corners},
                         limits["out_swing_min_v"], "min", "V", "out_swing_min_v"))
        if "mc7" in roles:
            out.append(worst("M7 drain-source over its saturation",
                             {c: o[c]["vds_m7"] - saturation(o[c]["m7"], process_temp[c]) for c in corners},
                             limits["saturation_margin_v"], "min", "V", "saturation_margin_v"))
            out.append(worst("pMOS feed of the VC7 diode", {c: self.corners[c][1] - o[c]["vc7"] for c in corners},
                             limits["replica_feed_min_v"], "min", "V", "replica_feed_min_v"))
        if "mc9" in roles:
            out.append(worst("M9 drain-source over its saturation",
                             {c: o[c]["vds_m9"] - saturation(o[c]["m9"], process_temp[c]) for c in corners},
                             limits["saturation_margin_v"], "min", "V", "saturation_margin_v"))
            out.append(worst("nMOS sink of the VC9 diode", {c: o[c]["vc9"] for c in corners},
                             limits["replica_feed_min_v"], "min", "V", "replica_feed_min_v"))
        # B4 and O1
        sigma_fg = self.offset_sigma_fg(roles, stage["tt"])
        out.append(Budget("input offset sigma estimate", sigma_fg / stage["tt"]["att"] * 1e3,
                          limits["offset_estimate_max_mv"], "max", "tt", "mV", "offset_estimate_max_mv"))
        dc = {c: 3 * sigma_fg * self.dc_gain(roles, i3, c) for c in corners}
        out.append(worst("DC output offset at 3 sigma", dc, limits["dc_output_offset_max_v"], "max", "V",
                         "dc_output_offset_max_v"))
        # B5
        out.append(Budget("MIM area", self.cap_area(), limits["cap_area_max_um2"], "max", "drawn", "um2",
                          "cap_area_max_um2"))
        # QFG
        corner, where = self.qfg_corner(stage["tt"]["c_t"], 27)
        out.append(Budget("QFG high-pass corner at 27 C", corner, limits["qfg_corner_max_hz"], "max", where, "Hz",
                          "qfg_corner_max_hz"))
        return out

    def output_stage(self, roles, corner):
        """M7 and M9 at the corner, each under its cascode where the topology has one: the output
        conductance, the drain-source of each device, the cascode gates and the output's range.
        A cascode gate sits one diode above (nMOS) or below (pMOS) its rail, a unit of the cascode's
        kind and length at a higher current density, so that the device under the cascode keeps the
        difference of the two gate-source voltages, which follows UT as its saturation does."""
        process, vdd, temp = self.corners[corner]
        m7 = self.op(roles["m7"], self.i_out, corner)
        m9 = self.op(roles["m9"], self.i_out, corner)
        out = {"m7": m7, "m9": m9, "vcm": vdd / 2, "g7": m7["gds"], "g9": m9["gds"],
               "low": saturation(m7, temp), "high": vdd - saturation(m9, temp)}
        for cascode, diode, under, side in (("mc7", "dc7", "m7", "n"), ("mc9", "dc9", "m9", "p")):
            if cascode not in roles:
                continue
            d = self.op(roles[diode], roles[diode].current, corner)
            # the cascode's source is the device's drain: two passes settle the cascode's VGS there
            c = self.op(roles[cascode], self.i_out, corner)
            for _ in range(2):
                vds = d["vgs"] - c["vgs"]
                c = self.op(roles[cascode], self.i_out, corner, vds=vdd / 2 - vds)
            vds = d["vgs"] - c["vgs"]
            device = self.op(roles[under], self.i_out, corner, vds=vds)
            g = device["gds"] * c["gds"] / (device["gds"] + c["gds"] + c["gm"])
            out[under], out[cascode], out["vds_" + under] = device, c, vds
            if side == "n":
                out["g7"], out["vc7"], out["low"] = g, d["vgs"], vds + saturation(c, temp)
            else:
                out["g9"], out["vc9"], out["high"] = g, vdd - d["vgs"], vdd - vds - saturation(c, temp)
        out["g_out"] = out["g7"] + out["g9"]
        return out

    def output_drive(self, o, h7=1, h9=1):
        """The output stage's transconductance from VO1: each device by the coupling of its gate,
        alpha = C_G/(C_G + Cgg), and by its element's high-pass h where one is given."""
        m7, m9 = o["m7"], o["m9"]
        alpha7 = self.c["c_g5"] / (self.c["c_g5"] + m7["cgg"])
        alpha9 = self.c["c_g9"] / (self.c["c_g9"] + m9["cgg"])
        return alpha9 * h9 * m9["gm"] + alpha7 * h7 * m7["gm"]

    def _gain(self, roles, i3, corner, h):
        """A1 A2, the positive feedback over VO1's conductance, and VO1's net load, with h(gate) the
        coupling factor of each floating gate's element (1 at DC-free frequencies)."""
        s = self.first_stage(roles, i3, corner)
        o = self.output_stage(roles, corner)
        feedback = s["alpha3"] * h("FG3") * s["m3"]["gm"] + s["a"] * h("FG1") * s["m1"]["gm"]
        load = s["g_vo1"] - feedback
        a1 = s["att"] * h("FG1") * s["m1"]["gm"] / load
        a2 = self.output_drive(o, h("FG7"), h("FG9")) / o["g_out"]
        return a1 * a2, feedback / s["g_vo1"], load

    def gain_db(self, roles, i3, corner):
        gain, _, load = self._gain(roles, i3, corner, lambda gate: 1)
        return 20 * math.log10(gain) if load > 0 else math.inf

    def gain_at(self, roles, i3, corner, f, corners_hz):
        """Gain and first-stage ratio at f (Hz) with each floating gate's coupling high-passed by its
        element, (C/C_T) j f/fc/(1 + j f/fc) with fc from corners_hz (gate net -> Hz): FG1 for the input
        and for C_F1, FG3 for C_F3, FG7 and FG9 for the output stage. Magnitudes."""
        def h(gate):
            x = 1j * f / corners_hz[gate]
            return x / (1 + x)
        gain, ratio, _ = self._gain(roles, i3, corner, h)
        return 20 * math.log10(abs(gain)), abs(ratio)

    def ugf_hz(self, roles, i3, corner, c_load=2e-12):
        """The loop's crossover in unity feedback: (C_G/C_T) gm1 into C_C, times A2/(1 + A2) of the output
        stage driving C_L at that frequency (the Miller capacitor's share of its own loading), solved
        by bisection in log f between 10 kHz and 1 GHz."""
        s = self.first_stage(roles, i3, corner)
        gm_out = self.output_drive(self.output_stage(roles, corner))

        def loop(f):
            a2 = gm_out / (2 * math.pi * f * c_load)
            return s["att"] * s["m1"]["gm"] / (2 * math.pi * f * self.c["c_c"]) * a2 / (1 + a2)
        low, high = 1e4, 1e9
        if not loop(low) > 1 > loop(high):
            raise SizingError(f"no crossover between 10 kHz and 1 GHz at {corner}")
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if loop(middle) > 1 else (low, middle)
        return math.sqrt(low * high)

    def dc_gain(self, roles, i3, corner):
        """From the floating gates at DC, where the QFG couplings are open and M7 is a diode."""
        s = self.first_stage(roles, i3, corner)
        m7 = self.op(roles["m7"], self.i_out, corner)
        m9 = self.op(roles["m9"], self.i_out, corner)
        a1 = s["m1"]["gm"] / (s["m5"]["gm"] + s["m1"]["gds"] + s["m5"]["gds"])
        return a1 * m9["gm"] / (m7["gm"] + m7["gds"] + m9["gds"])

    def offset_sigma_fg(self, roles, stage):
        def sigma_vt(role, avt):
            return avt * 1e-3 / math.sqrt(role.w * role.l)
        n, p = self.kit_plan["avt_n"], self.kit_plan["avt_p"]
        gm1 = stage["m1"]["gm"]
        terms = [sigma_vt(roles["m1"], n),
                 stage["m5"]["gm"] / gm1 * sigma_vt(roles["m5"], p),
                 stage["m3"]["gm"] / gm1 * sigma_vt(roles["m3"], p)]
        return math.sqrt(sum(t * t for t in terms))

    def cap_area(self):
        total = 0.0
        for name in ("cap_input", "cap_output"):
            path = ROOT / "views" / self.kit / f"{name}.json"
            try:
                width, height = json.loads(path.read_text())["size_um"]
            except (OSError, ValueError, KeyError) as error:
                raise SizingError(f"{path}: no size ({error})") from error
            total += width * height
        return total

    def qfg_corner(self, c_t, temp):
        """The lowest small-signal r at 0 V over the corners at temp, as 1/(2 pi r C_T) and where."""
        rows = [row for row in self.pseudo_res_rows
                if row["kit"] == self.kit and row["temp"] == temp and abs(row["v"]) < 1e-9]
        if not rows:
            raise SizingError(f"no pseudo-resistor r at 0 V for {self.kit} at {temp} C")
        unread = [row["corner"] for row in rows if math.isnan(row["r"])]
        if unread:
            raise SizingError(f"pseudo-resistor r at 0 V for {self.kit} at {temp} C is not resolved at "
                              f"{', '.join(unread)}")
        row = min(rows, key=lambda r: r["r"])
        return 1 / (2 * math.pi * row["r"] * c_t), f"{row['corner']}, r = {row['r']:.3g} ohm"


def gain_at_1khz(sizer, roles, i3, picks):
    """The gain budget at 1 kHz, where the rows read it, with every gate's coupling high-passed by the
    corner of its element (picks of sizing/elements.py), and its table at every corner."""
    by_gate = {pick.gate.name: pick for pick in picks}
    missing = [gate for gate in ("FG1", "FG3", "FG7", "FG9") if gate not in by_gate]
    if missing:
        raise SizingError(f"no element picked for {', '.join(missing)}")
    gains, lines = {}, ["Gain at 1 kHz with the elements' high-pass corners:", "",
                        "| corner | gain (dB) | first-stage ratio | corners of FG1, FG3, FG7, FG9 (Hz) |",
                        "|---|---|---|---|"]
    for corner in sizer.corners:
        corners_hz = {gate: by_gate[gate].by_corner[corner].corner_hz for gate in ("FG1", "FG3", "FG7", "FG9")}
        gain, ratio = sizer.gain_at(roles, i3, corner, 1e3, corners_hz)
        gains[corner] = gain
        lines.append(f"| {corner} | {gain:.1f} | {ratio:.3f} | " +
                     ", ".join(f"{corners_hz[g]:.3g}" for g in ("FG1", "FG3", "FG7", "FG9")) + " |")
    budget = worst("gain at 1 kHz with the elements, least corner", gains, sizer.limits["gain_min_db"], "min", "dB",
                   "gain_min_db")
    return budget, lines


# OUTPUT
def read_pseudo_res(path):
    """Rows of the pseudo-resistor characterisation, the comment lines left out."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise SizingError(f"{path}: {error}") from error
    rows = []
    for number, row in enumerate(csv.DictReader(lines), start=2):
        if None in row or None in row.values():
            raise SizingError(f"{path}: row {number} does not have the header's fields")
        if row.get("netlist", "extracted") != "extracted":
            continue
        try:
            rows.append({"kit": row["kit"], "corner": row["corner"], "temp": int(row["temp_c"]),
                         "v": float(row["v_across"]), "r": float(row["r_small_ohm"])})
        except (KeyError, ValueError) as error:
            raise SizingError(f"{path}: row {number} is not readable ({error})") from error
    if not rows:
        raise SizingError(f"{path}: no rows")
    return rows


def write_sizes(kit, share, roles, path, extra=()):
    lines = [f"# Written by sizing/ota.py for {kit}; do not edit.", f"i3_share = {share:g}", ""]
    for role in roles.values():
        lines += [f"[{role.name}]", f'device = "{role.device}"', f"l = {role.l:g}", f"w = {role.w:g}",
                  f"units = {role.units}", f"current_ua = {role.current * 1e6:g}", f"gm_id = {role.gm_id:g}", ""]
    lines += list(extra)
    path.write_text("\n".join(lines))


def output_table(sizer, roles, i3):
    """The output stage at every corner: the gain, each device's drain-source and the cascode gates."""
    lines = ["| corner | gain (dB) | first-stage ratio | VDS of M7 (V) | VC7 (V) | VSD of M9 (V) | VC9 (V) | "
             "VSG of M9 (V) | output range (V) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in sizer.corners:
        o = sizer.output_stage(roles, corner)
        ratio = sizer.first_stage(roles, i3, corner)["ratio"]

        def cell(key):
            return f"{o[key]:.3f}" if key in o else "-"
        lines.append(f"| {corner} | {sizer.gain_db(roles, i3, corner):.1f} | {ratio:.3f} | {cell('vds_m7')} | "
                     f"{cell('vc7')} | {cell('vds_m9')} | {cell('vc9')} | {o['m9']['vgs']:.3f} | "
                     f"{o['low']:.3f} to {o['high']:.3f} |")
    return lines


def report(kit, share, roles, budgets, tried, figures, m1_tried, sizer=None):
    lines = [f"## {kit}", "", f"I3/I1 = {share:g}", "",
             "| role | device | W (um) | L (um) | units | I (uA) | gm/ID at tt |", "|---|---|---|---|---|---|---|"]
    for role in roles.values():
        lines.append(f"| {role.name} | {role.device} | {role.w:g} | {role.l:g} | {role.units} | "
                     f"{role.current * 1e6:g} | {role.gm_id:g} |")
    lines += ["", "| budget | value | limit | margin | where | |", "|---|---|---|---|---|---|"]
    for b in budgets:
        lines.append(f"| {b.name} | {b.value:.4g} {b.unit} | {b.sense} {b.limit:g} | {b.margin:.3g} | {b.where} | "
                     f"{'met' if b.passed else 'NOT MET'} |")
    lines += ["", "| figure | value | where |", "|---|---|---|"]
    for name, value, unit, where in figures:
        lines.append(f"| {name} | {value:.4g} {unit} | {where} |")
    if sizer is not None:
        lines += ["", "Output stage, with M9 at the first gm/ID step whose gate node keeps its room:", ""]
        lines += output_table(sizer, roles, share * sizer.i1)
        lines += ["", "| M9 gm/ID tried | W (um) | least room of its gate node | where | enough |",
                  "|---|---|---|---|---|"]
        for gm_id, w, room, where, ok in sizer.m9_tried:
            lines.append(f"| {gm_id:g} | {w:g} | {room:.3f} V | {where} | {'yes' if ok else 'no'} |")
    lines += ["", "| M1 gm/ID tried | W (um) | feed of the VB1 replica | where | enough |", "|---|---|---|---|---|"]
    for gm_id, w, feed, where, ok in m1_tried:
        lines.append(f"| {gm_id:g} | {w:g} | {feed:.3f} V | {where} | {'yes' if ok else 'no'} |")
    lines += ["", "| I3/I1 tried | worst ratio | worst ratio at 3 sigma, -40 C | within bounds |", "|---|---|---|---|"]
    for step, ratio, spread, ok in tried:
        lines.append(f"| {step:g} | {ratio:.3f} | {spread:.3f} | {'yes' if ok else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plan", default=HERE / "plan.toml", type=pathlib.Path)
    parser.add_argument("--tables", default=HERE / "gmid", type=pathlib.Path)
    parser.add_argument("--pseudo-res", default=HERE / "pseudo_res" / "pseudo_res.csv", type=pathlib.Path)
    parser.add_argument("--units", default=HERE / "bias_element", type=pathlib.Path,
                        help="folder of elements.csv, mirrors.csv and gates.csv")
    parser.add_argument("--out", default=HERE / "sizes", type=pathlib.Path)
    parser.add_argument("kits", nargs="*", default=["sky130A", "ihp-sg13g2"])
    args = parser.parse_args(argv)
    # Everything is computed before anything is written, so a failure leaves the old files.
    try:
        with open(args.plan, "rb") as handle:
            plan = tomllib.load(handle)
        pseudo_res = read_pseudo_res(args.pseudo_res)
        element_table = bias_elements.ElementTable(args.units / "elements.csv")
        mirror_table = bias_elements.MirrorTable(args.units / "mirrors.csv")
        gate_table = bias_elements.GateTable(args.units / "gates.csv")
        failed = False
        text, sizes = [], []
        for kit in args.kits:
            tables = load_tables(args.tables / f"{kit}.csv")
            sizer = Sizer(kit, plan, tables, pseudo_res)
            share, roles, budgets, tried = sizer.run()
            # sky130A holds the output difference with a servo through FG9/FG10, ihp-sg13g2 still with the
            # DC loop of the first schematic.
            if plan["elements"]["kits"][kit].get("servo"):
                loops = {"servo": bias_elements.Servo(sizer)}
            else:
                loops = {"dc_loop": bias_elements.DcLoop(sizer)}
            elements = bias_elements.Elements(sizer, share * sizer.i1, plan, element_table, mirror_table, gate_table,
                                              **loops)
            picks = bias_elements.size_elements(elements)
            at_1khz = gain_at_1khz(sizer, roles, share * sizer.i1, picks)
            budgets.append(at_1khz[0])
            sizes.append((kit, share, roles, bias_elements.sizes_lines(elements, picks)))
            text.append(report(kit, share, roles, budgets, tried, sizer.figures(roles, share * sizer.i1),
                               sizer.m1_tried, sizer) + "\n" + "\n".join(at_1khz[1]) + "\n\n" +
                        bias_elements.report(elements, picks))
            if "servo" in loops:
                control = output_loops.Loops(sizer, roles, share * sizer.i1, loops["servo"], picks)
                control_budgets = control.budgets()
                text[-1] += "\n" + control.report(control_budgets)
                failed |= not all(b.passed for b in control_budgets)
            failed |= not all(b.passed for b in budgets)
            failed |= not all(b.passed for p in picks for b in p.budgets)
    except (SizingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    for kit, share, roles, extra in sizes:
        write_sizes(kit, share, roles, args.out / f"{kit}.toml", extra)
    (args.out / "budgets.md").write_text("# Budgets, written by sizing/ota.py\n\n" + "\n".join(text))
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
