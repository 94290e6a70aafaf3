"""Synthesis model against the sparam runs of a sign-off run, state by state at the nine ends of the box."""

import argparse
import re
import sys
from pathlib import Path

from . import measure, synthesis, tap_fits

# box end: run folder of the sparam bench, by signoff corner and the ends that the row's grid sets
FOLDERS = {
    "tt": "tt",
    "ss_1v08_m40": "ss_cold_temp_-40_vdd_1.08",
    "ss_1v32_m40": "ss_cold_temp_-40_vdd_1.32",
    "ss_1v08_85": "ss_hot_temp_85_vdd_1.08",
    "ss_1v32_85": "ss_hot_temp_85_vdd_1.32",
    "ff_1v08_m40": "ff_hot_temp_-40_vdd_1.08",
    "ff_1v32_m40": "ff_hot_temp_-40_vdd_1.32",
    "ff_1v08_85": "ff_hot_temp_85_vdd_1.08",
    "ff_1v32_85": "ff_hot_temp_85_vdd_1.32",
}
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE)


class AgreementError(RuntimeError):
    pass


def run_figures(folder):
    path = Path(folder) / "post.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise AgreementError(f"cannot read {path} ({error.strerror})") from None
    return {name: float(value) for name, value in FIGURE.findall(text)}


def read_design(path):
    try:
        return {key: float(value) for key, value in tap_fits.read_design(path).items()}
    except tap_fits.FitsError as error:
        raise AgreementError(str(error)) from None


def rows(targets, design, runs):
    found, worst = [], {"f0": 0.0, "loss": 0.0, "return": 0.0, "bandwidth": 0.0}
    for end, folder in FOLDERS.items():
        figures = run_figures(Path(runs) / folder)
        model = {state.name: synthesis.solve_state(targets, design, state, end).passband for state in targets.states}
        for state in targets.states:
            keys = [f"{figure}_{state.name}_{unit}" for figure, unit in
                    (("f0", "ghz"), ("insertion_loss", "db"), ("return_loss", "db"), ("bandwidth", "ghz"))]
            missing = [key for key in keys if key not in figures]
            if missing:
                found.append((state.name, end, "not measured: " + ", ".join(missing)))
                continue
            band = model[state.name]
            f0, loss, return_loss, bandwidth = (figures[key] for key in keys)
            differences = {"f0": 100 * (band.centre_hz / 1e9 - f0) / f0, "loss": band.insertion_loss_db - loss,
                           "return": band.return_loss_db - return_loss, "bandwidth": band.bandwidth_hz / 1e9 - bandwidth}
            for key, value in differences.items():
                worst[key] = max(worst[key], abs(value))
            found.append((state.name, end,
                          f"{band.centre_hz / 1e9:.2f} | {f0:.2f} | {differences['f0']:+.2f} | "
                          f"{band.insertion_loss_db:.2f} | {loss:.2f} | {differences['loss']:+.2f} | "
                          f"{band.return_loss_db:.1f} | {return_loss:.1f} | "
                          f"{band.bandwidth_hz / 1e9:.2f} | {bandwidth:.2f} | {differences['bandwidth']:+.2f}"))
        model_difference = model["135wide"].bandwidth_hz / 1e9 - model["135narrow"].bandwidth_hz / 1e9
        if "bandwidth_difference_ghz" in figures:
            found.append(("difference", end, f"| | | | | | | | {model_difference:.2f} | {figures['bandwidth_difference_ghz']:.2f} | "
                          f"{model_difference - figures['bandwidth_difference_ghz']:+.2f}"))
    return found, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.agreement")
    parser.add_argument("runs", help="the sparam bench's folder of a sign-off run, holding one folder a corner")
    parser.add_argument("--targets", default="design/targets.toml")
    parser.add_argument("--design", default="build/synthesis/design.toml")
    arguments = parser.parse_args(argv)
    try:
        targets = synthesis.load_targets(arguments.targets)
        table, worst = rows(targets, read_design(arguments.design), arguments.runs)
    except (AgreementError, synthesis.SynthesisError, measure.MeasurementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print("| state | box end | f0 model (GHz) | f0 run (GHz) | difference (%) | loss model (dB) | loss run (dB) | "
          "difference (dB) | return loss model (dB) | return loss run (dB) | bandwidth model (GHz) | bandwidth run (GHz) | "
          "difference (GHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for state, end, text in table:
        print(f"| {state} | {end} | {text} |")
    print(f"\nWorst differences: centre {worst['f0']:.2f} %, loss {worst['loss']:.2f} dB, "
          f"return loss {worst['return']:.1f} dB, bandwidth {worst['bandwidth']:.2f} GHz.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
