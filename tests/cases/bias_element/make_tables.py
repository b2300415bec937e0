#!/usr/bin/env python3
"""Writes elements.csv, mirrors.csv and gates.csv beside it: stand-in unit-device tables for the tests
of sizing/elements.py, from the weak-inversion law and not from a simulator."""
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
SECTIONS = [("tt", -40), ("tt", 27), ("tt", 85), ("ss", -40), ("ss", 27), ("ss", 85), ("ff", -40), ("ff", 27),
            ("ff", 85), ("sf", -40), ("fs", -40)]
KITS = {"sky130A": ("pfet_01v8_lvt", "nfet_01v8_lvt"), "ihp-sg13g2": ("sg13_lv_pmos", "sg13_lv_nmos")}
CURRENTS = [m * 10.0 ** e for e in range(-15, -6) for m in (1, 3)]
GATE_AREA = {"sky130A": 0.0, "ihp-sg13g2": 1e-13}          # A/um2, out of the gate node
N_SLOPE = 1.3


def ut(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


# A unit leaks I0 at VGS = 0, ten times more every 30 C and three times more at ff than tt.
def leak(process, temp, l):
    return 1e-14 * 10 ** ((temp - 27) / 30) * {"ss": 0.3, "tt": 1, "ff": 3, "sf": 1, "fs": 1}[process] * 20 / l


def elements():
    lines = ["# written by tests/cases/bias_element/make_tables.py, a stand-in and no simulation",
             "kit,kind,device,w_um,l_um,process,temp_c,vb_v,i_unit_a,n_series,v_gate_v,g_s,i_offset_a,converged"]
    for kit, (pmos, nmos) in KITS.items():
        for kind, device, ends in (("p", pmos, [0.5]), ("n", nmos, [0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6])):
            for l in (10, 20):
                for process, temp in SECTIONS:
                    i0 = leak(process, temp, l)
                    for vb in ends:
                        for i in CURRENTS:
                            for n in (1, 2, 4, 8):
                                v = N_SLOPE * ut(temp) * math.log(max(i / i0, 1.0))
                                g = max(i, i0) / (n * ut(temp))
                                offset = 1e-16 * 10 ** ((temp - 27) / 30) * (vb if kind == "n" else 0.0)
                                sign = -1 if kind == "p" else 1
                                lines.append(f"{kit},{kind},{device},0.42,{l},{process},{temp},{vb},{i:.3g},{n},"
                                             f"{sign * v:.5g},{g:.5g},{offset:.5g},1")
    (HERE / "elements.csv").write_text("\n".join(lines) + "\n")


def mirrors():
    lines = ["# written by tests/cases/bias_element/make_tables.py, a stand-in and no simulation",
             "kit,kind,device,w_um,l_um,process,temp_c,vdd_v,i_unit_a,n_series,v_drain_v,i_out_a,converged"]
    for kit, (pmos, nmos) in KITS.items():
        for kind, device in (("p", pmos), ("n", nmos)):
            for l in (10, 20):
                for process, temp in SECTIONS:
                    for i in CURRENTS:
                        for n in (1, 2, 4, 8, 16):
                            for v_out in (0.1, 0.3):
                                lines.append(f"{kit},{kind},{device},0.42,{l},{process},{temp},0.8,{i:.3g},{n},"
                                             f"{v_out},{i / n:.5g},1")
    (HERE / "mirrors.csv").write_text("\n".join(lines) + "\n")


def gates():
    lines = ["# written by tests/cases/bias_element/make_tables.py, a stand-in and no simulation",
             "kit,device,l_um,w_um,process,temp_c,vgs_v,vds_v,i_gate_a_um2,converged"]
    for kit, devices in KITS.items():
        for device in devices:
            for l in (1, 2, 4):
                for process, temp in SECTIONS:
                    for step in range(1, 9):         # |VGS| 0.1 to 0.8 V, as sizing/bias_element/run.py sweeps
                        vgs = step / 10
                        lines.append(f"{kit},{device},{l},10,{process},{temp},{vgs:.1f},0.3,"
                                     f"{GATE_AREA[kit] * vgs:.4g},1")
    (HERE / "gates.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    elements()
    mirrors()
    gates()
