import argparse
import sys
from pathlib import Path

from huesteer import InputError, ToolError
from huesteer.spice import ROOT

DEFAULT_SIZING = "build/dac6_unary/sizing.toml"


def fit_command(args):
    from huesteer import fit
    if not (args.dc or args.mismatch):
        raise InputError("fit: name what to fit (--dc, --mismatch)")
    if args.dc:
        fit.run_dc(output=Path(args.output), workdir=Path(args.workdir))
    if args.mismatch:
        from huesteer import mismatch
        mismatch.run(output=Path(args.output), workdir=Path(args.workdir) / "mismatch")


def predict_command(args):
    from huesteer import predict
    predict.main(Path(args.sizing))


def check_sigma_command(args):
    from huesteer import check_sigma
    if not check_sigma.main(Path(args.sizing), Path(args.report) if args.report else None, Path(args.workdir),
                            folder=Path(args.folder) if args.folder else None):
        raise SystemExit(1)


def check_spread_command(args):
    from huesteer import check_spread
    if args.monte_carlo:
        status = check_spread.check_monte_carlo(Path(args.sizing), args.monte_carlo, Path(args.workdir),
                                                "pick" if args.pick else "built")
    else:
        status = check_spread.check_run(Path(args.sizing), Path(args.folder))
    if status:
        raise SystemExit(status)


def check_layout_command(args):
    from huesteer import check_layout
    if not check_layout.main(Path(args.gds), Path(args.sizing)):
        raise SystemExit(1)


def check_implants_command(args):
    from huesteer import check_implants
    if not check_implants.main([Path(path) for path in args.gds]):
        raise SystemExit(1)


def coupling_command(args):
    from huesteer import coupling
    coupling.main(Path(args.netlist))


def step_check_command(args):
    from huesteer import step_check
    names = step_check.FIGURES if args.figures is None else step_check.figure_names(args.figures)
    if step_check.check(Path(args.folder), Path(args.work), names):
        raise SystemExit(1)


def size_command(args):
    from huesteer import size
    size.main(Path(args.design), Path(args.output) if args.output else None)


def schematic_command(args):
    from huesteer import schematic
    schematic.write(Path(args.sizing), Path(args.xschem), Path(args.netlist))


def layout_command(args):
    from huesteer import array, tree_layout
    array.build(Path(args.sizing), Path(args.output))
    tree_layout.build(Path(args.sizing), Path(args.output))


def reference_command(args):
    from huesteer import reference, reference_layout, reference_schematic
    if args.action == "size":
        reference.main(Path(args.design), Path(args.output) if args.output else None)
    elif args.action == "check-dac":
        reference.check_dac_main(Path(args.sizing), Path(args.netlist), Path(args.build) / reference.NAME / "work")
    elif args.action == "schematic":
        reference_schematic.write(Path(args.sizing), Path(args.xschem), Path(args.netlist), start_up=not args.no_start_up)
    else:
        reference_layout.build(Path(args.sizing), Path(args.build), start_up=not args.no_start_up)


def lef_command(args):
    from huesteer import lef
    for path in lef.write_config(Path(args.config), ROOT, Path(args.output)):
        print(f"huesteer lef: wrote {path}")


def budget_command(args):
    from huesteer import budget
    if not budget.main(Path(args.folder)):
        raise SystemExit(1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="huesteer", description="Current-steering DAC sizer for SKY130 thick-oxide devices")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="characterise the g5v0d10v5 devices in ngspice")
    fit.add_argument("--dc", action="store_true", help="DC sweeps: V_TH(V_SB), mu C_ox, gm/I_D, g_ds/I_D")
    fit.add_argument("--output", default=str(ROOT / "models" / "g5v0d10v5.toml"))
    fit.add_argument("--workdir", default=str(ROOT / "build" / "fit"))
    fit.add_argument("--mismatch", action="store_true", help="A_VT and A_beta from device pairs in Monte Carlo")
    fit.set_defaults(handler=fit_command)

    predict = commands.add_parser("predict", help="unit sigma and the DNL and INL statistic through the switching order")
    predict.add_argument("--sizing", default=DEFAULT_SIZING)
    predict.set_defaults(handler=predict_command)

    check = commands.add_parser("check-sigma", help="predicted unit sigma against Monte Carlo")
    check.add_argument("--sizing", default=DEFAULT_SIZING)
    check.add_argument("--report", help="sign-off's report.json, for its unit_mismatch figure")
    check.add_argument("--folder", help="sign-off's linearity run folders, for the unit sigma pooled over every "
                       "code step at every corner")
    check.add_argument("--workdir", default=str(ROOT / "build" / "check_sigma"))
    check.set_defaults(handler=check_sigma_command)

    spread = commands.add_parser("check-spread", help="predicted full-scale sigma against sign-off's linearity "
                                 "samples or our own Monte Carlo")
    spread.add_argument("--sizing", default=DEFAULT_SIZING)
    spread.add_argument("--folder", default=str(ROOT / "build" / "signoff" / "dac6_unary" / "spec" / "linearity"),
                        help="sign-off's linearity run folders")
    spread.add_argument("--monte-carlo", metavar="CORNER", help="run our own Monte Carlo of the tree at CORNER instead")
    spread.add_argument("--pick", action="store_true", help="with --monte-carlo, the sizer's pick of N in place "
                        "of the N built")
    spread.add_argument("--workdir", default=str(ROOT / "build" / "check_spread"))
    spread.set_defaults(handler=check_spread_command)

    check_gds = commands.add_parser("check-layout", help="common centroid, dummies, shields and guard rings of a block's GDS")
    check_gds.add_argument("gds", help="the block's GDS, such as build/gds/dac6_unary.gds")
    check_gds.add_argument("--sizing", default=DEFAULT_SIZING, help="sizing.toml, for the array's grouping")
    check_gds.set_defaults(handler=check_layout_command)

    implants = commands.add_parser("check-implants", help="the nsdm and psdm rules that the sign-off's DRC deck "
                                   "leaves out, on each GDS")
    implants.add_argument("gds", nargs="*", help="GDS files, such as build/gds/*.gds")
    implants.set_defaults(handler=check_implants_command)

    coupling = commands.add_parser("coupling", help="coupling capacitance from the switching nets to IBN and IBC")
    coupling.add_argument("netlist", help="an extraction of dac6_unary, such as "
                                          "build/signoff/dac6_unary/netlists/dac6_unary.spice")
    coupling.set_defaults(handler=coupling_command)

    step = commands.add_parser("step-check", help="a sign-off settling run again at half its time step")
    step.add_argument("folder", help="one settling run, such as build/signoff/dac6_unary/spec/settling/tt")
    step.add_argument("--work", default=str(ROOT / "build" / "step_check"))
    step.add_argument("--figures", help="figures to hold, with commas between them "
                                        "(default rise_ns,fall_ns,settle_ns,kick_vbn_mv,kick_vbc_mv)")
    step.set_defaults(handler=step_check_command)

    size = commands.add_parser("size", help="size the unit cell and the remote bias")
    size.add_argument("design", help="design input, such as designs/dac6_unary.toml")
    size.add_argument("--output", help="folder for sizing.toml (default build/NAME)")
    size.set_defaults(handler=size_command)

    schematic = commands.add_parser("schematic", help="write xschem schematics and netlist them")
    schematic.add_argument("--sizing", default=DEFAULT_SIZING)
    schematic.add_argument("--xschem", default=str(ROOT / "xschem"))
    schematic.add_argument("--netlist", default=str(ROOT / "build" / "netlist"))
    schematic.set_defaults(handler=schematic_command)

    layout = commands.add_parser("layout", help="draw and place the devices into GDS")
    layout.add_argument("--sizing", default=DEFAULT_SIZING)
    layout.add_argument("--output", default=str(ROOT / "build"))
    layout.set_defaults(handler=layout_command)

    lef = commands.add_parser("lef", help="LEF abstracts of every cell of a sign-off configuration, from their GDS")
    lef.add_argument("config", help="sign-off configuration, such as signoff/dac6_unary.toml")
    lef.add_argument("--output", default=str(ROOT / "build" / "lef"))
    lef.set_defaults(handler=lef_command)

    budget = commands.add_parser("budget", help="ngspice runs of one sign-off run and the Newton iterations of each linearity code")
    budget.add_argument("folder", help="sign-off run folder, such as build/signoff/dac6_unary")
    budget.set_defaults(handler=budget_command)

    reference = commands.add_parser("reference", help="size, draw or lay out the beta-multiplier reference, or "
                                       "check the DAC's compliance at its smallest and largest IREF")
    reference.add_argument("action", choices=("size", "check-dac", "schematic", "layout"))
    reference.add_argument("--design", default=str(ROOT / "designs" / "reference" / "beta_reference.toml"))
    reference.add_argument("--output", help="folder for sizing.toml (default build/beta_reference)")
    reference.add_argument("--sizing", default=str(ROOT / "build" / "beta_reference" / "sizing.toml"))
    reference.add_argument("--xschem", default=str(ROOT / "xschem"))
    reference.add_argument("--netlist", default=str(ROOT / "build" / "netlist"))
    reference.add_argument("--build", default=str(ROOT / "build"))
    reference.add_argument("--no-start-up", action="store_true", help="leave the start-up circuit out")
    reference.set_defaults(handler=reference_command)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (InputError, ToolError) as error:
        print(f"huesteer {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
