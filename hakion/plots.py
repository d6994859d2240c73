"""Datasheet plots from a bench's output table (run by hand, PNGs committed in doc/)."""

import argparse
from pathlib import Path

from . import fit, post


def transfer_plot(table, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inputs, codes, holds = post.transfer_points(post.read_table(table), 1)
    holds = [hold * 1e6 for hold in holds]
    slope, intercept = fit.best_fit(inputs, codes)
    residual = fit.residuals(inputs, codes)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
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
