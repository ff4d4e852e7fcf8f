"""Figure set-up shared by the datasheet's plot scripts."""


def new_figure(size=(7, 4.2)):
    """A figure and its axes at 100 dpi, drawn without a display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=size, dpi=100)


def save(figure, axes, out, **legend):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, **legend)
    figure.tight_layout()
    figure.savefig(out)
