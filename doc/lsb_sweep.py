"""Prints how far the sizer's equations and matching pick get with the proof block at each LSB current."""
import copy
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huesteer import InputError, design, size, tree  # noqa: E402
from huesteer.models import Models  # noqa: E402

CURRENTS_UA = (0.1, 0.2, 0.3, 0.34, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4,
               1.6, 1.8, 1.9, 2.0, 2.2, 2.5, 2.6, 2.7, 2.75, 2.8, 3.0, 5.0, 5.5, 6.0, 7.0, 10.0)


def main():
    models = Models.load()
    proof = tomllib.loads((ROOT / "designs" / "dac6_unary.toml").read_text())
    for current in CURRENTS_UA:
        table = copy.deepcopy(proof)
        table.update(lsb_current=current * 1e-6, iref=4 * current * 1e-6)
        try:
            found = design.parse(table)
            plan = size.size_equations(found, models)
            built, _ = tree.choose_matching(found, plan.devices, models)
            result = (f"V_OV,cs {plan.vov_cs:.2f} V, L_cas {plan.devices['cas'].l:g} um, N = {built.counts.copies}, "
                      f"tree units {built.n.w:g}/{built.n.l:g} and {built.p.w:g}/{built.p.l:g} um")
        except InputError as error:
            result = f"refused: {error}"
        print(f"{current:g} uA: {result}")


if __name__ == "__main__":
    main()
