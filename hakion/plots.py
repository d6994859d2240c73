"""Datasheet plots from a bench's output table (run by hand, PNGs committed in doc/)."""

import argparse
from pathlib import Path

from . import fit, post


def new_figure(rows, columns, size, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=size, dpi=90, **options)


def finish(figure, axes, label, output, legend=True):
    for axis in axes:
        axis.grid(True, alpha=0.3)
        if legend:
            axis.legend(fontsize=7)
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def by_input(inputs, *columns):
    """The points in order of their pH, since the bench applies them out of order."""
    rows = sorted(zip(inputs, *columns))
    return [list(column) for column in zip(*rows)]


def transfer_plot(table, output, label):
    inputs, codes, holds = by_input(*post.transfer_points(post.read_table(table), 1))
    holds = [hold * 1e6 for hold in holds]
    slope, intercept = fit.best_fit(inputs, codes)
    residual = fit.residuals(inputs, codes)

    figure, axes = new_figure(1, 2, (8, 3.2))
    axes[0].plot(inputs, codes, "o")
    axes[0].plot(inputs, [slope * x + intercept for x in inputs], "-", lw=0.8)
    axes[0].set_xlabel("pH")
    axes[0].set_ylabel("code")
    axes[1].plot(inputs, residual, "o-", label="code (LSB)")
    hold_residual = fit.residuals(inputs, holds)
    axes[1].plot(inputs, [r * 1e-6 / post.LSB_AT_HOLD for r in hold_residual], "s--", label="held current (LSB)")
    axes[1].set_xlabel("pH")
    axes[1].set_ylabel("error from best-fit line")
    axes[1].legend(fontsize=7)
    finish(figure, axes, label, output, legend=False)


def corner_tables(folder, bench, table, runs=("tt", "ss", "ff")):
    """{run: table} from a sign-off run's spec folder, in the order given."""
    found = {}
    for corner in runs:
        path = Path(folder) / bench / corner / table
        if not path.is_file():
            raise FileNotFoundError(f"no {table} for {bench} at {corner} under {folder}")
        found[corner] = path
    return found


def transfer_corners_plot(tables, output, label):
    figure, axes = new_figure(1, 2, (8, 3.2))
    for corner, table in tables.items():
        inputs, codes, _ = by_input(*post.transfer_points(post.read_table(table), 1))
        axes[0].plot(inputs, codes, "o-", ms=3, lw=0.8, label=corner)
        axes[1].plot(inputs, fit.residuals(inputs, codes), "o-", ms=3, lw=0.8, label=corner)
    axes[0].set_xlabel("pH")
    axes[0].set_ylabel("code")
    axes[1].set_xlabel("pH")
    axes[1].set_ylabel("code from best-fit line (LSB)")
    finish(figure, axes, label, output)


def wake_plot(tables, output, release, label):
    figure, axis = new_figure(1, 1, (5, 3.2))
    for corner, table in tables.items():
        columns = post.read_table(table)
        threshold = 0.5 * max(columns["vdd"])
        found = [(time, post.code_at(columns, row, threshold))
                 for time, row in post.strobes(columns, threshold) if time > release]
        axis.plot([(time - release) * 1e6 for time, _ in found], [code for _, code in found],
                  "o-", ms=4, lw=0.8, label=corner)
    axis.axvline(3.0, color="k", lw=0.8, ls="--")
    axis.set_xlabel("time after PD release (us)")
    axis.set_ylabel("code at VALID")
    finish(figure, [axis], label, output)


def linearity_plot(tables, output, label):
    figure, axes = new_figure(2, 1, (6, 4.2), sharex=True)
    for corner, table in tables.items():
        rows = [line.split() for line in Path(table).read_text().splitlines()[1:] if line.strip()]
        codes = [int(row[0]) for row in rows]
        axes[0].plot(codes, [float(row[1]) for row in rows], lw=0.8, label=corner)
        axes[1].plot(codes, [float(row[2]) for row in rows], lw=0.8, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    finish(figure, axes, label, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["transfer", "transfer_corners", "wake", "linearity"])
    parser.add_argument("source", help="a transfer table, or a sign-off run's spec folder")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run and the corner, printed on the plot")
    parser.add_argument("--release", type=float, default=0.56e-6, help="PD release in the wake bench, s")
    parser.add_argument("--runs", nargs="+", default=["tt", "ss", "ff"], help="run folders to plot, such as tt_sample_1")
    args = parser.parse_args(argv)
    if args.kind == "transfer":
        transfer_plot(Path(args.source), Path(args.output), args.label)
    elif args.kind == "transfer_corners":
        transfer_corners_plot(corner_tables(args.source, "transfer", "transfer.txt"), Path(args.output), args.label)
    elif args.kind == "linearity":
        linearity_plot(corner_tables(args.source, "model_dnl", "linearity.txt", args.runs),
                       Path(args.output), args.label)
    else:
        wake_plot(corner_tables(args.source, "wake", "wake.txt"), Path(args.output), args.release, args.label)


if __name__ == "__main__":
    main()
