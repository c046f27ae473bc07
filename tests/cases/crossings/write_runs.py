"""Writes the deck and log of each run that tests/test_crossings.py lays out as signoff sim leaves them
(FOLDER/spec/rf/RUN/run.sp and run.log). The logs are stored as NAME.txt because git ignores *.log."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
MODELS = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OTHERS = {"s21_4g_db": 12.804, "s11_4g_db": -21.3, "k_min": 41.7, "delta_max": 0.978}

# name, process, resistors, capacitors, temperature, supply, figures or the lines of a failed run
RUNS = [
    ("edge_nf", "ss", "res_wcs", "cap_wcs", 85, 1.08,
     {"s21_min_db": 8.5, "nf_avg_db": 7.51, "s11_max_db": -14.4, "s22_max_db": -9.44, "idd_ma": 20.57}),
    ("edge_s21", "ss", "res_wcs", "cap_wcs", -40, 1.08,
     {"s21_min_db": 8.49, "nf_avg_db": 7.5, "s11_max_db": -13.1, "s22_max_db": -10.2, "idd_ma": 19.8}),
    ("fast", "ff", "res_bcs", "cap_bcs", 27, 1.32,
     {"s21_min_db": 12.25, "nf_avg_db": 6.02, "s11_max_db": -11.9, "s22_max_db": -8.71, "idd_ma": 27.4}),
    ("no_figures", "ss", "res_bcs", "cap_bcs", 85, 1.08,
     ['Error: RHS "v(xdut.gate_0)" invalid', "Error: no such vector s21_min_db"]),
    ("garbled", "ss", "res_bcs", "cap_bcs", 27, 1.2,
     {"s21_min_db": 9.1, "nf_avg_db": "nan", "s11_max_db": -12.0, "s22_max_db": -9.0, "idd_ma": 21.0}),
    ("typical_passives", "ff", "res_wcs", "cap_wcs", 27, 1.2,
     {"s21_min_db": 13.7, "nf_avg_db": 6.0, "s11_max_db": -12.6, "s22_max_db": -10.0, "idd_ma": 21.9}),
]


def deck(process, resistors, capacitors, temperature, vdd):
    return "\n".join([
        f"* run at {process}, {vdd:g} V, {temperature:g} C, res {resistors[4:]}, cap {capacitors[4:]}",
        "* written by tests/cases/crossings/write_runs.py",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib {resistors}",
        f".lib {MODELS}/cornerCAP.lib {capacitors}",
        ".option seed=1",
        f".temp {float(temperature)}",
        f".param vdd={vdd}",
        "xdut rfin rfout vdd 0 matrix_da",
        ".end",
    ]) + "\n"


def log(temperature, printed):
    lines = ["written by tests/cases/crossings/write_runs.py",
             f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"]
    if isinstance(printed, list):
        return "\n".join(lines + printed) + "\n"
    for name, value in {**OTHERS, **printed}.items():
        lines.append(f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines) + "\n"


def main():
    for name, process, resistors, capacitors, temperature, vdd, printed in RUNS:
        # the deck of typical_passives takes the kit's typical sections, as a corner without res and cap would
        sections = ("res_typ", "cap_typ") if name == "typical_passives" else (resistors, capacitors)
        (HERE / f"{name}.sp").write_text(deck(process, *sections, temperature, vdd))
        (HERE / f"{name}.txt").write_text(log(temperature, printed))


if __name__ == "__main__":
    main()
