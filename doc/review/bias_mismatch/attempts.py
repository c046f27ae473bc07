"""Hand sigma of the bias cell's outputs and its supply current for the pair sizes tried, on the committed design.

Run from the project's root: .venv/bin/python doc/review/bias_mismatch/attempts.py > doc/review/bias_mismatch/attempts.txt
"""

import copy
import json

from cartis import bias, mismatch

# core fingers, K, twin fingers per core finger; the first row is the sized cell
ATTEMPTS = [(9, 4, 2), (18, 4, 2), (27, 4, 2), (9, 8, 4), (9, 4, 1)]


def main():
    design = json.load(open("design/matrix_da.json"))
    tables = bias.Tables("build/gmid")
    card = mismatch.card()
    print("core_fingers k twin_fingers bias_ma reference_ua sigma_vg1_pct sigma_worst_pct mn1_share_pct")
    for core, ratio, twin in ATTEMPTS:
        bias.CORE_FINGERS, bias.K, bias.TWIN_FINGERS = core, ratio, twin * core
        trial = copy.deepcopy(design)
        trial["cells"]["bias_cell"] = bias.size(trial, tables, "attempt")
        found = bias.solve(trial["cells"]["bias_cell"], tables)
        budget = mismatch.budget(trial["cells"]["bias_cell"], trial, tables, card)
        worst = max(item["total"] for item in budget.values())
        print(f"{core} {ratio} {twin * core} {found.supply * 1e3:.2f} {found.reference * 1e6:.0f} "
              f"{budget['vg1']['total'] * 100:.2f} {worst * 100:.2f} {budget['vg1']['terms']['MN1'] * 100:.2f}")


if __name__ == "__main__":
    main()
