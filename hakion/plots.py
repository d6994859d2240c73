"""Datasheet plots from a bench's output table (run by hand, PNGs committed in doc/)."""

import argparse
from pathlib import Path

from . import fit, post


def transfer_plot(table, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = post.read_table(table)
    threshold = 0.5 * max(columns["vdd"])
    found = post.strobes(columns, threshold)[1:1 + len(post.PH_VALUES)]
    codes = [post.code_at(columns, index, threshold) for _, index in found]
    holds = [columns["ihold"][post.row_at(columns, time - post.HOLD_READ_BEFORE_VALID)] * 1e6
             for time, _ in found]
    slope, intercept = fit.best_fit(post.PH_VALUES, codes)
    residual = fit.residuals(post.PH_VALUES, codes)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    axes[0].plot(post.PH_VALUES, codes, "o")
    axes[0].plot(post.PH_VALUES, [slope * x + intercept for x in post.PH_VALUES], "-", lw=0.8)
    axes[0].set_xlabel("pH")
    axes[0].set_ylabel("code")
    axes[1].plot(post.PH_VALUES, residual, "o-", label="code (LSB)")
    hold_residual = fit.residuals(post.PH_VALUES, holds)
    axes[1].plot(post.PH_VALUES, [r * 1e-6 / post.LSB_AT_HOLD for r in hold_residual], "s--", label="held current (LSB)")
    axes[1].set_xlabel("pH")
    axes[1].set_ylabel("error from best-fit line")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run and the corner, printed on the plot")
    args = parser.parse_args(argv)
    transfer_plot(Path(args.table), Path(args.output), args.label)


if __name__ == "__main__":
    main()
