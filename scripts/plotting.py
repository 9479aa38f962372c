"""Datasheet figure output"""

import matplotlib.pyplot as plt


def save_figure(figure, path, source, fontsize=6):
    """Note the figure's source at its foot and write it as a PNG."""
    figure.text(0.01, 0.01, source, fontsize=fontsize, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
