"""Run folders of make rfmode, as signoff sim leaves them, for the tests."""

NAMES = ["cg_min_db", "cg_db", "imbalance_db", "pdc_mw", "gate_swing_v", "residual_mvpp", "residual_dbm"]


def cells(form, view="", mos=2, name="core"):
    flag = " rfmode=1" if form == "rf" else ""
    devices = "".join(f"XM{index} d g s b sg13_lv_nmos w=1u l=0.13u{flag}\n" for index in range(mos))
    return f"* The cells of bench cg\n* {name}{view}\n.subckt {name} d g s b\n{devices}.ends\n"


def write_form(folder, form, figures, cell_text=None):
    """figures: {corner: values in the order of NAMES}."""
    text = cell_text or cells(form)
    for corner, values in figures.items():
        named = dict(zip(NAMES, values))
        cg = folder / form / "cg" / "spec" / "cg" / corner
        cg.mkdir(parents=True)
        (cg / "cells.spice").write_text(text)
        (cg / "post.log").write_text("".join(f"{name} = {named[name]}\n" for name in NAMES[:5]))
        stability = folder / form / "stability" / "spec" / "stability" / f"{corner}_rload_1000000.0"
        stability.mkdir(parents=True)
        (stability / "cells.spice").write_text(text)
        (stability / "run.log").write_text("Circuit: stability\nearly_pp = 0.88\n"
                                           f"residual_mvpp = {named['residual_mvpp']}\n"
                                           f"residual_dbm = {named['residual_dbm']}\n"
                                           "Total elapsed time (seconds) = 16.055 \n")
