"""One ngspice deck per candidate: its mismatch copies and every sizing test in one control block."""

import os
from pathlib import Path

from . import circuit, limits

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = limits.CORNERS

# res_xhigh_po length by the kit's combined model card for sky130_fd_pr__res_xhigh_po (about
# -2.5e-3/K from 25 C, tt left at 1), whose coefficient ngspice drops
RES_SCALE = {"tt": 1.0, "ss_cold": 1.063, "ff_hot": 0.894}
LINE_LOAD = [(1.4, 1e-6), (1.4, 100e-6), (1.8, 1e-6), (1.8, 100e-6)]
STEP_START, STEP_BACK, EDGE, STEP = 20e-6, 50e-6, 5e-6, 4e-6
LOOP_LOAD, LOOP_CL, PSRR_LOAD = 1e-6, 50e-12, 10e-6


def model_library(folder, corner):
    """The kit's mismatch section of the corner, with the passive corner swapped in where it is not typical."""
    process, _, _, passives = CORNERS[corner]
    section = f"{process}_mm"
    if passives == "typical":
        return f".lib {KIT_LIB} {section}"
    text = KIT_LIB.read_text()
    start = text.index(f"\n.lib {section}\n")
    body = text[start + 1:text.index(f".endl {section}", start)]
    body = body.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
    body = body.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    lines = []
    for line in body.split("\n")[1:]:
        words = line.split()
        if words and words[0] == ".include":
            lines.append(f".include {KIT_LIB.parent / words[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    path = Path(folder) / f"models_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return f".include {path.name}"


def deck(folder, genes, corner="tt", seed=1, batch=16):
    """Write the candidate's leaves into folder; return the deck's text and the figures it must print."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leaves.spice").write_text(circuit.leaves(genes, padded=True, res_scale=RES_SCALE[corner]))
    _, vdd, temp, _ = CORNERS[corner]
    # rshunt: a load-step run once sent a resistor-chain node of one copy to 1e175 V and stopped
    # the sizing; 1 TOhm to ground on every node holds it and moves the quiescent current by 0.06%.
    lines = [f"* leith-rail sizing candidate at {corner}, seed {seed}", model_library(folder, corner),
             f".option seed={seed} rshunt=1e12", f".temp {temp}", ".include leaves.spice",
             f"vsup sup 0 dc {vdd} ac 0", "vref ref 0 1.0"]
    step = f"pwl(0 0 {STEP_START} 0 {STEP_START + EDGE} {STEP} {STEP_BACK} {STEP} {STEP_BACK + EDGE} 0)"

    # mismatch copies, each with its own injection point
    for k in range(batch):
        lines += [f"rs{k} sup vdd{k} 10", f"rr{k} ref vref{k} 100k",
                  f"x{k} vdd{k} 0 vref{k} out{k} fb{k} leith_rail_core",
                  f"vinj{k} p{k} out{k} dc 0 ac 1", f"vmy{k} p{k} fb{k} dc 0", f"iinj{k} 0 p{k} dc 0 ac 0",
                  f"il{k} out{k} 0 dc 10u", f"is{k} out{k} 0 dc 0 {step}", f"cl{k} out{k} 0 {LOOP_CL}"]
    copies = range(batch)

    def each(template):
        return [template.format(k=k) for k in copies]

    def loads(current):
        return each(f"alter @il{{k}}[dc]={current}")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit"]

    # nominal, alive check
    control += ["op"]
    control += each("let vnom{k} = v(out{k})") + each("let nbias{k} = v(x{k}.nbias)")
    control += ["print " + " ".join(each("vnom{k}")), "print " + " ".join(each("nbias{k}"))]

    # quiescent current, no load
    control += loads(0) + ["op"] + each("let iq{k} = (v(sup) - v(vdd{k}))/10")
    control += ["print " + " ".join(each("iq{k}"))]

    # line and load
    for index, (supply, current) in enumerate(LINE_LOAD):
        control += [f"alter vsup dc={supply}"] + loads(current) + ["op"]
        control += each(f"let line{index}_{{k}} = v(out{{k}})")
        if (supply, current) == (1.4, 100e-6):
            control += each("let margin{k} = v(x{k}.gate) - v(x{k}.tail) - 0.1")
            control += ["print " + " ".join(each("margin{k}"))]
        control += ["print " + " ".join(each(f"line{index}_{{k}}"))]

    # screen before the small-signal and transient runs
    control += ["let bad = 0"]
    for k in copies:
        control += [f"if abs(op1.vnom{k} - 1) > 0.1 or op1.nbias{k} < 0.15", "let bad = bad + 1", "end"]
    control += ["print bad", "if bad = 0"]

    # loop gain, voltage then current injection
    control += [f"alter vsup dc={vdd}"] + loads(LOOP_LOAD) + ["op", "ac dec 20 100 20meg"]
    control += ["wrdata loop_voltage.txt " + " ".join(each("v(out{k}) v(p{k})"))]
    control += each("alter @vinj{k}[acmag]=0") + each("alter @iinj{k}[acmag]=1") + ["ac dec 20 100 20meg"]
    control += ["wrdata loop_current.txt " + " ".join(each("i(vinj{k}) i(vmy{k})"))]

    # supply rejection
    control += each("alter @iinj{k}[acmag]=0") + ["alter @vsup[acmag]=1"] + loads(PSRR_LOAD) + ["op", "ac dec 20 100 20meg"]
    control += each("meas ac psrr{k} find vdb(out{k}) at=1k")

    # load step
    control += ["alter @vsup[acmag]=0"] + loads(1e-6) + [f"tran 0.1u {STEP_BACK + 25e-6}"]
    control += ["wrdata step.txt " + " ".join(each("v(out{k})"))]
    control += ["echo screened = 1", "else", "echo screened = 0", "end", ".endc", ".end"]

    text = "\n".join(lines + control) + "\n"
    expected = [f"vnom{k}" for k in copies] + [f"iq{k}" for k in copies] + ["bad", "screened"]
    return text, expected
