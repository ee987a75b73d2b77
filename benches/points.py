# ------------------------------------------------------------------
# points.py  one deck a folder for sweep benches
# ------------------------------------------------------------------
import sys
from pathlib import Path

from main import simulate, write_spiceinit
from measure.bench import check_stop
from measure.waveform import MeasureError, read_table


def run_point(folder, stem, title, deck, required, t_stop):
    """Runs one deck in its own folder and returns its waveform table."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    simulate(folder, stem, title, deck)

    path = folder / f"{stem}.dat"
    table = read_table(path, required=required)
    check_stop(table, path, t_stop)
    return table


def run_command(main):
    """Exit status of a command bench, with its error on stderr."""
    try:
        return main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
