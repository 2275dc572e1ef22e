#!/usr/bin/env python3
"""PROVISIONAL stand-in NLDM Liberty for ifpac_12t, for flow development only, written into build/.

The real views are views/lib/ifpac_12t__tt_025C_1v80.lib and ..._ss_125C_1v62.lib (characterised by
another engineer).  Until they exist the block flow uses this model, and every report says so.
Model (from the LEF pins/areas and the cells/*.spice widths; NOT characterised):
  input cap  = 1.4 fF per um of gate width on the pin (calibrated on hd inv_1: 2.3 fF for 1.65 um)
  delay      = d0 + k_s * slew_in + R * C_load, R = Rn/Wn_out (fall) or Rp/Wp_out (rise),
               Rn = 2.2 kOhm*um (hd inv_1 fall slope), Rp = 3.6 kOhm*um (std-Vt pfet)
  transition = t0 + 2.2 * R * C_load + 0.1 * slew_in    (30-70 thresholds nominal)
  ss: everything x1.6.  No power tables.
Usage: standin_lib.py --lef LEF --spice-dir cells --out-dir DIR
"""
import argparse, glob, os, re

SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]            # ns
LOADS = [0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813]   # pF
CORNERS = {"tt_025C_1v80": (1.0, 1.8, 25.0, "tt"), "ss_125C_1v62": (1.6, 1.62, 125.0, "ss")}
CPERUM = 0.0014   # pF/um
RN, RP = 2.2, 3.6  # kOhm*um -> kOhm * pF = ns


def parse_lef(lef):
    cells, cur, pin = {}, None, None
    for line in open(lef):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = cells.setdefault(t[1], {"pins": {}, "class": "", "size": (0, 0)})
        elif cur is None:
            continue
        elif t[0] == "CLASS" and pin is None:
            cur["class"] = " ".join(t[1:]).rstrip(" ;")
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]; cur["pins"][pin] = {"dir": "", "use": "SIGNAL"}
        elif t[0] == "DIRECTION" and pin:
            cur["pins"][pin]["dir"] = t[1]
        elif t[0] == "USE" and pin:
            cur["pins"][pin]["use"] = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) > 1 and t[1] in cells:
            cur = None
    return cells


def parse_spice(path):
    devs = []
    for line in open(path):
        if line.upper().startswith("X"):
            t = line.split()
            w = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            devs.append({"d": t[1], "g": t[2], "s": t[3], "type": "p" if "pfet" in t[5] else "n", "w": w})
    return devs


def table(name, f):
    rows = ", \\\n          ".join('"%s"' % ", ".join("%.5f" % f(s, c) for c in LOADS) for s in SLEWS)
    return ("        %s (tmpl) {\n          index_1(\"%s\");\n          index_2(\"%s\");\n          values(%s);\n        }\n"
            % (name, ", ".join(map(str, SLEWS)), ", ".join(map(str, LOADS)), rows))


def write(cells, spdir, corner, out):
    k, vdd, temp, proc = CORNERS[corner]
    lib = "ifpac_12t__" + corner
    o = []
    o.append("/* PROVISIONAL STAND-IN -- NOT CHARACTERISED.  Written by flow/block/standin_lib.py from the LEF and\n"
             "   cells/*.spice for block-flow development only; replace by views/lib/%s.lib. */\n" % lib)
    o.append('library (%s) {\n  delay_model : table_lookup;\n  time_unit : "1ns";\n  voltage_unit : "1V";\n'
             '  current_unit : "1mA";\n  pulling_resistance_unit : "1kohm";\n  capacitive_load_unit (1, pf);\n'
             '  leakage_power_unit : "1nW";\n  nom_process : 1.0;\n  nom_voltage : %.2f;\n  nom_temperature : %.1f;\n'
             '  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n'
             '  output_threshold_pct_fall : 50;\n  slew_lower_threshold_pct_rise : 30;\n  slew_upper_threshold_pct_rise : 70;\n'
             '  slew_lower_threshold_pct_fall : 30;\n  slew_upper_threshold_pct_fall : 70;\n  slew_derate_from_library : 1.0;\n'
             '  default_max_transition : 1.5;\n'
             '  operating_conditions (%s) { process : 1.0; voltage : %.2f; temperature : %.1f; }\n'
             '  default_operating_conditions : %s;\n'
             '  voltage_map (VPWR, %.2f);\n  voltage_map (VPB, %.2f);\n  voltage_map (VGND, 0);\n  voltage_map (VNB, 0);\n'
             '  lu_table_template (tmpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;\n'
             '    index_1("%s"); index_2("%s"); }\n'
             % (lib, vdd, temp, corner, vdd, temp, corner, vdd, vdd, ", ".join(map(str, SLEWS)), ", ".join(map(str, LOADS))))
    for name in sorted(cells):
        c = cells[name]
        w, h = c["size"]
        o.append("  cell (%s) {\n    area : %.4f;\n" % (name, w * h))
        if "WELLTAP" in c["class"] or "SPACER" in c["class"] or "decap" in name:
            o.append("    dont_touch : true;\n    dont_use : true;\n")
        for p, v in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "backup_power"), ("VNB", "backup_ground")):
            if p in c["pins"]:
                o.append("    pg_pin (%s) { voltage_name : %s; pg_type : %s; }\n" % (p, p, v if p in ("VPWR", "VGND") else ("nwell" if p == "VPB" else "pwell")))
        sp = os.path.join(spdir, name + ".spice")
        devs = parse_spice(sp) if os.path.exists(sp) else []
        sig = [p for p, d in c["pins"].items() if d["use"] == "SIGNAL"]
        ins = [p for p in sig if c["pins"][p]["dir"] == "INPUT"]
        outs = [p for p in sig if c["pins"][p]["dir"] == "OUTPUT"]
        for p in ins:
            cap = CPERUM * sum(d["w"] for d in devs if d["g"] == p)
            o.append("    pin (%s) {\n      direction : input;\n      capacitance : %.5f;\n"
                     "      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n    }\n" % (p, cap))
        for p in outs:
            wn = sum(d["w"] for d in devs if d["type"] == "n" and p in (d["d"], d["s"]))
            wp = sum(d["w"] for d in devs if d["type"] == "p" and p in (d["d"], d["s"]))
            o.append("    pin (%s) {\n      direction : output;\n      related_power_pin : VPWR;\n"
                     "      related_ground_pin : VGND;\n" % p)
            if p == "HI":
                o.append('      function : "1";\n    }\n'); continue
            if p == "LO":
                o.append('      function : "0";\n    }\n'); continue
            a = ins[0]
            inverting = any(d["g"] == a and p in (d["d"], d["s"]) for d in devs)
            stages = 1 if inverting else 2
            o.append('      function : "%s";\n      max_capacitance : %.4f;\n' % (("!" if inverting else "") + a, 0.18))
            o.append("      timing () {\n        related_pin : %s;\n        timing_sense : %s;\n"
                     % (a, "negative_unate" if inverting else "positive_unate"))
            rf, rr = RN / wn, RP / wp
            d0 = 0.012 * stages
            o.append(table("cell_rise", lambda s, cl: k * (d0 + 0.15 * s + rr * cl)))
            o.append(table("rise_transition", lambda s, cl: k * (0.008 + 2.2 * rr * cl + 0.1 * s)))
            o.append(table("cell_fall", lambda s, cl: k * (d0 + 0.15 * s + rf * cl)))
            o.append(table("fall_transition", lambda s, cl: k * (0.008 + 2.2 * rf * cl + 0.1 * s)))
            o.append("      }\n    }\n")
        o.append("  }\n")
    o.append("}\n")
    open(out, "w").write("".join(o))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--spice-dir", required=True)
    ap.add_argument("--out-dir", required=True)
    a = ap.parse_args()
    os.makedirs(a.out_dir, exist_ok=True)
    cells = parse_lef(a.lef)
    for corner in CORNERS:
        out = os.path.join(a.out_dir, "ifpac_12t__%s.lib" % corner)
        write(cells, a.spice_dir, corner, out)
        print("wrote PROVISIONAL " + out)


if __name__ == "__main__":
    main()
