# =============================================================================
# draw_ring.py        Types out the ring and ring_buffer schematics
# =============================================================================

import sys
from pathlib import Path

from schematic import Schematic

NFET      = "nfet_01v8"
PFET      = "pfet_01v8"
PFET_LVT  = "pfet_01v8_lvt"
POLY      = "res_high_po"
GENERIC   = "res_generic_po"
MIM       = "cap_mim_m3_1"

# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------

# nets: drain gate source bulk, resistors top bottom body
CONVERTER = [
    (NFET,      "Mconvert",   "pbias vcs degen vss",   "W=0.7 L=4",
     "strong inversion at long L: curvature and headroom"),
    (POLY,      "Rpoly",      "degen rtap vss",        "W=1 L=108",
     "low TC share: sets the curvature balance"),
    (GENERIC,   "Rgeneric",   "rtap vss",              "W=0.5 L=770",
     "84 kohm on field oxide: no junction to leak"),
    (PFET_LVT,  "Mpdiode",    "pbias pbias vreg vreg", "W=16 L=4",
     "wide lvt: low VSG leaves the converter VDS"),
    (PFET_LVT,  "Mpcopy",     "nbias pbias vreg vreg", "W=16 L=4",
     "L = 4: holds the copy ratio in weak inversion"),
    (NFET,      "Mndiode",    "nbias nbias vss vss",   "W=1 L=2",
     "long L for copy accuracy"),
]

OUTPUT_INVERTERS = [
    (PFET, "Mpsharp", "sharp trig vreg vreg", "W=0.42 L=0.5",
     "small: edges are already fast"),
    (NFET, "Mnsharp", "sharp trig vss vss",   "W=0.42 L=0.5",  ""),
    (PFET, "Mpdrive", "out sharp vreg vreg",  "W=0.84 L=0.15",
     "drives one logic input"),
    (NFET, "Mndrive", "out sharp vss vss",    "W=0.42 L=0.15", ""),
]


RUN_CONTROL = [
    (NFET, "Mnweak",  "run nbias vss vss",            "W=0.5 L=20",
     "about 0.1 uA: open run stops the ring"),
    (NFET, "Mnkeep",  "run run_n vss vss",            "W=0.42 L=4",
     "holds a stopped run low"),
    (PFET, "Mprun1",  "run_n run vreg vreg",          "W=0.42 L=0.5", ""),
    (NFET, "Mnrun1",  "run_n run vss vss",            "W=0.42 L=0.5", ""),
    (PFET, "Mprun2",  "run_buf run_n vreg vreg",      "W=0.42 L=0.5", ""),
    (NFET, "Mnrun2",  "run_buf run_n vss vss",        "W=0.42 L=0.5", ""),
    (PFET, "Mprun3",  "run_late_n run_buf vreg vreg", "W=0.5 L=20",
     "slow pair: osc falls first"),
    (NFET, "Mnrun3",  "run_late_n run_buf vss vss",   "W=0.5 L=20", ""),
    (PFET, "Mprun4",  "run_late run_late_n vreg vreg", "W=0.5 L=20", ""),
    (NFET, "Mnrun4",  "run_late run_late_n vss vss",  "W=0.5 L=20", ""),
    (NFET, "Mnstop",  "nbias run_n vss vss",          "W=0.42 L=1",
     "long L: low off leakage"),
    (PFET, "Mphold3", "osc run_buf ptop3 vreg",       "W=0.42 L=0.5",
     "every node rests high"),
    (PFET, "Mphold1", "ring1 run_late ptop1 vreg",    "W=0.42 L=0.5",
     "released late, so the start is one-sided"),
    (PFET, "Mphold2", "ring2 run_late ptop2 vreg",    "W=0.42 L=0.5", ""),
]


def stage(number, input_net, output_net):
    """One starved inverter with its load capacitor."""
    top, bottom = f"ptop{number}", f"nbot{number}"
    return [
        (PFET_LVT, f"Mpsource{number}", f"{top} pbias vreg vreg", "W=16 L=4 mult=2",
         "twice the diode: 5.6 uA"),
        (PFET,     f"Mpswitch{number}", f"{output_net} {input_net} {top} vreg", "W=2 L=1",
         "weak switches: their delay balances the curvature"),
        (NFET,     f"Mnswitch{number}", f"{output_net} {input_net} {bottom} vss", "W=0.42 L=0.5",
         ""),
        (NFET,     f"Mnsource{number}", f"{bottom} nbias vss vss", "W=1 L=2 mult=2",
         "twice the diode"),
        (MIM,      f"Cload{number}",    f"{output_net} vss", "W=10.5 L=10.5",
         "about 250 fF with gates: 4 MHz"),
    ]


def trigger(tag, input_net, output_net, pull_up, pull_down):
    """Schmitt trigger input stack with its feedback pair."""
    return [
        (PFET, "Mpin1" + tag, f"{pull_up} {input_net} vreg vreg", "W=0.42 L=1",
         "long L: low crowbar on slow edges"),
        (PFET, "Mpin2" + tag, f"{output_net} {input_net} {pull_up} vreg", "W=0.42 L=1", ""),
        (NFET, "Mnin2" + tag, f"{output_net} {input_net} {pull_down} vss", "W=0.42 L=1", ""),
        (NFET, "Mnin1" + tag, f"{pull_down} {input_net} vss vss", "W=0.42 L=1", ""),
        (PFET, "Mpfb" + tag, f"vss {output_net} {pull_up} vreg", "W=0.42 L=1",
         "sets the hysteresis"),
        (NFET, "Mnfb" + tag, f"vreg {output_net} {pull_down} vss", "W=0.42 L=1", ""),
    ]


def without_reasons(entries):
    return [entry[:4] + ("",) for entry in entries]

# -----------------------------------------------------------------------------
# Schematics
# -----------------------------------------------------------------------------


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    script = Path(__file__).name

    ring = Schematic("ring", "Current-starved three-stage ring oscillator", script,
                     "vreg vss vcs run osc")
    ring.section("Converter and mirrors", 3, CONVERTER)
    ring.section("Starved stages", 5,
                 stage(1, "osc", "ring1")
                 + without_reasons(stage(2, "ring1", "ring2") + stage(3, "ring2", "osc")),
                 ["Stages 2 and 3 repeat stage 1"])
    ring.section("Run control", 4, RUN_CONTROL,
                 ["A stopped ring rests with every node high. The shunt stops the"
                  " pull-downs, and osc is released before ring1 and ring2, so the"
                  " ring never starts from the symmetric point.",
                  "The holds draw through the stage current sources, so a stop"
                  " loads the rail no more than a running ring."])
    ring.section("Dummy load on ring1", 4,
                 without_reasons(trigger("1", "ring1", "dummy1", "dpup1", "dpdn1")),
                 ["Copies of the ring_buffer input trigger, so that every ring node"
                  " carries the same load.", "Resize them with the buffer."])
    ring.section("Dummy load on ring2", 4,
                 without_reasons(trigger("2", "ring2", "dummy2", "dpup2", "dpdn2")))
    ring.write(folder)

    buffer = Schematic("ring_buffer", "Squares the ring output for the logic", script,
                       "vreg vss in out")
    buffer.section("Input trigger", 4, trigger("", "in", "trig", "pup", "pdn"))
    buffer.section("Output inverters", 2, OUTPUT_INVERTERS)
    buffer.write(folder)


if __name__ == "__main__":
    main()
