"""Run folders of make rfmode, as signoff sim leaves them, for the tests."""

NAMES = ["cg_min_db", "cg_db", "imbalance_db", "pdc_mw", "gate_swing_v", "residual_mvpp", "residual_dbm"]
OPEN_LOAD = "cload_0.0_rload_1000000.0"


def cells(form, view="", mos=2, name="core"):
    flag = " rfmode=1" if form == "rf" else ""
    devices = "".join(f"XM{index} d g s b sg13_lv_nmos w=1u l=0.13u{flag}\n" for index in range(mos))
    return f"* The cells of bench cg\n* {name}{view}\n.subckt {name} d g s b\n{devices}.ends\n"


def write_form(folder, form, figures, cell_text=None, stability_log="post.log"):
    """figures: {corner: values in the order of NAMES}; stability_log: where the stability figures are printed."""
    text = cell_text or cells(form)
    for corner, values in figures.items():
        named = dict(zip(NAMES, values))
        cg = folder / form / "cg" / "spec" / "cg" / corner
        cg.mkdir(parents=True)
        (cg / "cells.spice").write_text(text)
        (cg / "run.log").write_text("Circuit: cg\nNo. of Data Rows : 3462\nngspice CPU time (seconds) = 81.96\n")
        (cg / "post.log").write_text("".join(f"{name} = {named[name]}\n" for name in NAMES[:5]))
        stability = folder / form / "stability" / "spec" / "stability" / f"{corner}_{OPEN_LOAD}"
        stability.mkdir(parents=True)
        (stability / "cells.spice").write_text(text)
        lines = (f"residual_mvpp = {named['residual_mvpp']}\nresidual_dbm = {named['residual_dbm']}\n"
                 "kick_mvpp = 4536.14\n")
        run_log = "Circuit: stability\nNo. of Data Rows : 8512\n"
        if stability_log == "run.log":
            run_log += lines
        else:
            (stability / stability_log).write_text(lines)
        (stability / "run.log").write_text(run_log + "ngspice CPU time (seconds) = 16.05\n")
