import math
import os
import re
import shutil
import subprocess

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_bench(bench, folder, cells):
    """Runs a bench deck in plain ngspice with stand-in cells, one file or a list of files; returns the run
    and its figures by name."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # the stand-ins are ideal elements, so the kit's models are left out
    deck = bench.read_text()
    deck = re.sub(r"(?m)^\.lib\b.*\n", "", deck)
    deck = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {bench.parent / match[1]}", deck)
    title, body = deck.split("\n", 1)
    files = cells if isinstance(cells, (list, tuple)) else [cells]
    includes = "".join(f".include {path}\n" for path in files)
    (folder / bench.name).write_text(f"{title}\n{includes}{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", bench.name], cwd=folder, env=environment,
                          capture_output=True, text=True)

    figures = {}
    for name, text in FIGURE.findall(done.stdout):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        figures.setdefault(name.lower(), []).append(value)
    return done, figures


def assert_no_figures(done, figures, names):
    """A broken or missing cell prints none of the figures, and ngspice reports an error or fails."""
    for name in names:
        assert name not in figures, done.stdout
    assert done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stderr), done.stderr


def assert_stopped(done, figures, message):
    """The bench's own check stopped the run before any figure was printed."""
    assert not figures, done.stdout
    assert done.returncode != 0
    assert re.search(rf"(?m)^Error: {message}", done.stdout), done.stdout


def figures_once(bench, folder, cells, names):
    """Runs a bench that must pass, with every named figure printed exactly once; returns them by name."""
    done, figures = run_bench(bench, folder, cells)
    assert done.returncode == 0, done.stderr
    for name in names:
        assert len(figures.get(name, [])) == 1, done.stdout
    return {name: values[0] for name, values in figures.items()}


class Bench:
    """A bench deck whose cases each run beside the same companion cells, listed ahead of or after the case."""

    def __init__(self, deck, names, ahead=(), after=()):
        self.deck, self.names = deck, tuple(names)
        self.ahead, self.after = list(ahead), list(after)

    def files(self, cells):
        return [*self.ahead, cells, *self.after]

    def run(self, folder, cells):
        return run_bench(self.deck, folder, self.files(cells))

    def figures(self, folder, cells):
        return figures_once(self.deck, folder, self.files(cells), self.names)

    def assert_missing_cells_fail(self, folder):
        done, figures = self.run(folder, folder / "absent.spice")
        assert_no_figures(done, figures, self.names)
        assert done.returncode != 0
