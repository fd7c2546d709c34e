#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_tables.py    model figures by corner from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 tools/model_tables.py --run LABEL [--folder build/signoff/allband] (make datasheet)."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from allband.records import ROOT, header, list_table, number, paragraph, read_figures, require, run, section, write

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DEVICES = {"m1": "M1", "m3": "M3", "m4": "M4", "m5a": "M5a", "m5b": "M5b", "m6": "M6"}
DOC = ROOT / "doc" / "model_tables.rst"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run's label, as in 'E3: make test on commit abc1234'")
    parser.add_argument("--folder", default=str(ROOT / "build" / "signoff" / "allband"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.folder) / "spec" / "model"
    figures = {corner: read_figures([folder / corner / "command.log"]) for corner in CORNERS}

    lines = header("model_tables.rst", "model figures at the five corners", "allband model figures",
                   "tools/model_tables.py (make datasheet)")
    lines += paragraph(f"The figures below are those that the model bench printed at each corner in run "
                       f"{arguments.run}, read from its command logs (``spec/model/CORNER/command.log`` in the run's "
                       "sign-off folder).")

    lines += section(1, "Noise figure")
    lines += paragraph("The following table gives the average noise figure of the model and of the extracted "
                       "transistors' .noise, and their difference, which the row model_agreement holds to 0.5 dB.")
    rows = []
    for corner in CORNERS:
        model, transistor, error, model_lg = require(
            figures[corner], ["nf_model_db", "nf_transistor_db", "nf_error_db", "nf_model_lg_db"], corner)
        rows.append([corner, number(model), number(transistor), number(error), number(model_lg)])
    lines += list_table(["Corner", "HG model (dB)", "HG transistors (dB)", "Difference (dB)", "LG model (dB)"], rows)

    lines += section(2, "Two-tone intercept")
    lines += paragraph("The following table gives the model's input IP3 for two tones 1 MHz apart, the lowest "
                       "across the band with its frequency, and at 500 MHz, in each mode. The model was checked "
                       "against a transistor two-tone at tt only; at ss_hot the model reads higher than the "
                       "transistors, and the cable test of section 3 rests on the same third-order terms.")
    rows = []
    for corner in CORNERS:
        values = require(figures[corner], ["iip3_hg_dbm", "iip3_hg_at_mhz", "iip3_hg_500_dbm", "iip3_lg_dbm",
                                           "iip3_lg_at_mhz", "iip3_lg_500_dbm"], corner)
        rows.append([corner, f"{values[0]:.1f} ({values[1]:.0f} MHz)", f"{values[2]:.1f}",
                     f"{values[3]:.1f} ({values[4]:.0f} MHz)", f"{values[5]:.1f}"])
    lines += list_table(["Corner", "HG lowest (dBm)", "HG at 500 MHz (dBm)", "LG lowest (dBm)",
                         "LG at 500 MHz (dBm)"], rows)

    lines += section(3, "Loaded cable test")
    channels, level, total = require(figures["tt"], ["cable_channels", "cable_channel_dbm", "cable_input_dbm"], "tt")
    lines += paragraph(f"The band holds {channels:.0f} channels of 6 MHz from 54 MHz, each an unmodulated carrier "
                       f"at {level:.2f} dBm ({total:.1f} dBm in all). The following table gives the composite "
                       "second-order (CSO) and third-order (CTB) products against the carrier in the worst "
                       "channel, with that channel's carrier frequency.")
    rows = []
    for corner in CORNERS:
        values = require(figures[corner], ["cso_hg_dbc", "cso_hg_at_mhz", "ctb_hg_dbc", "ctb_hg_at_mhz",
                                           "cso_lg_dbc", "cso_lg_at_mhz", "ctb_lg_dbc", "ctb_lg_at_mhz"], corner)
        rows.append([corner] + [f"{values[index]:.1f} ({values[index + 1]:.0f} MHz)" for index in range(0, 8, 2)])
    lines += list_table(["Corner", "HG CSO (dBc)", "HG CTB (dBc)", "LG CSO (dBc)", "LG CTB (dBc)"], rows)

    lines += section(4, "Transconductors at tt")
    lines += paragraph("The following table gives the Taylor terms of each transconductor's drain current in its "
                       "own gate-source voltage at tt in high gain, i = gm v + gm2 v^2 + gm3 v^3, fitted to a "
                       "DC sweep of the device at its bias. A negative gm3 compresses.")
    rows = []
    for device, label in DEVICES.items():
        gm, gm2, gm3 = require(figures["tt"], [f"gm_{device}_hg_ms", f"gm2_{device}_hg_ma_per_v2",
                                               f"gm3_{device}_hg_ma_per_v3"], "tt")
        rows.append([label, number(gm, 2), number(gm2, 1),
                     number(gm3, 1)])
    lines += list_table(["Device", "gm (mS)", "gm2 (mA/V^2)", "gm3 (mA/V^3)"], rows)

    cpu = [require(figures[corner], ["model_cpu_s"], corner)[0] for corner in CORNERS]
    lines += paragraph(f"The bench took {min(cpu):.0f} to {max(cpu):.0f} s of CPU a corner, ngspice included.")
    write(DOC, lines)


if __name__ == "__main__":
    run(main)
