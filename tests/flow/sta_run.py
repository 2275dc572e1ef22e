"""OpenSTA on a Liberty file and a small netlist, for the Liberty checks (test_liberty.py, test_corners.py): the
script's common head (the design linked, commands in ns and pF whatever the file's units, a virtual clock with
the input `clock_input` at delay 0) followed by the caller's own commands."""
import os
import subprocess


def run_sta(lib, verilog, top, wd, commands, period=5, clock_input="in"):
    """(exit status, stdout + stderr) of sta on `lib` and `verilog` (module `top`) with `commands` (Tcl lines) after
    the common head; the script and its log are left in wd (sta.tcl, sta.log)."""
    os.makedirs(wd, exist_ok=True)
    tcl = os.path.join(wd, "sta.tcl")
    head = [f"read_liberty {lib}", f"read_verilog {verilog}", f"link_design {top}",
            "set_cmd_units -time ns -capacitance pF", f"create_clock -name vclk -period {period}",
            f"set_input_delay 0 -clock vclk [get_ports {clock_input}]"]
    with open(tcl, "w") as f:
        f.write("\n".join(head + list(commands)) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True, cwd=wd)
    text = p.stdout + p.stderr
    with open(os.path.join(wd, "sta.log"), "w") as f:
        f.write(text)
    return p.returncode, text
