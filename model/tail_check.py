"""Tail check of the timing-yield model

Shortens the sense time until the model predicts 5% slow cells at the worst
read corner, then counts the cells of a longer transient mismatch run,
drawn with other seeds, that miss that time.
"""
import math
import pathlib
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, decks, size  # noqa: E402
from model import timing_yield as model  # noqa: E402

WORK = ROOT / "build" / "model_tail"
TARGET_MISS = 0.05
COUNT_SEEDS = [2, 3, 4]
CORNER = ("ss_hot", "ss", 1.08, 105)


def sense_time_for(miss, delays, currents, bitline_fF, rise_ns):
    """Sense time at which the model's cell miss probability equals miss, by bisection."""
    low, high = rise_ns / 2 + 1e-3, 10 * max(delays)
    for _ in range(60):
        middle = (low + high) / 2
        if model.cell_miss(delays, currents, middle, bitline_fF, decks.SWING_V, rise_ns) > miss:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    name, process, supply, temperature = CORNER
    size.WORK = WORK
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        cells = size.netlist()
        text = size.header(process, supply, temperature)
        capacitance = bench.capacitances(WORK / "capacitance", text, cells)
        bitline = capacitance["column_ff"]
        load = bitline - capacitance["cell_ff"] - capacitance["precharge_ff"]

        # Fit the model on the seed-1 samples
        currents, rises, _ = bench.read_samples(WORK / "fit", text, cells, "bitcell", bench.SAMPLES, load, supply)
        delays = model.model_delays(currents, rises, bitline, decks.SWING_V)
        rise = statistics.fmean(rises)
        sense_ns = sense_time_for(TARGET_MISS, delays, currents, bitline, rise)
        print(f"tail: model predicts {TARGET_MISS:.0%} slow cells at a sense time of {sense_ns:.4f} ns", flush=True)

        # Count misses in independent samples
        def count(seed):
            seeded = text.replace(".option seed=1", f".option seed={seed}")
            return bench.read_samples(WORK / f"seed{seed}", seeded, cells, "bitcell", bench.SAMPLES, load, supply)[2]
        with ThreadPoolExecutor(max_workers=len(COUNT_SEEDS)) as pool:
            transient = [delay for run in pool.map(count, COUNT_SEEDS) for delay in run]
    except (bench.BenchError, model.ModelError, ValueError) as error:
        print(f"tail: {error}", file=sys.stderr)
        return 1

    samples = len(transient)
    misses = sum(delay > sense_ns for delay in transient)
    expected = TARGET_MISS * samples
    spread = 1.96 * math.sqrt(samples * TARGET_MISS * (1 - TARGET_MISS))
    print(f"corner = {name}")
    print(f"sense_time_ns = {sense_ns:.4f}")
    print(f"samples = {samples}")
    print(f"predicted_misses = {expected:.1f}")
    print(f"counted_misses = {misses}")
    print(f"binomial_95_low = {expected - spread:.1f}")
    print(f"binomial_95_high = {expected + spread:.1f}")
    inside = expected - spread <= misses <= expected + spread
    print(f"tail: counted misses {'inside' if inside else 'outside'} the 95% binomial interval of the prediction")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
