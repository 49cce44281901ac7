#!/usr/bin/env python3
# ============================================================================
# cost_evolution.py    differential evolution over the bit cell grid
# ============================================================================
"""Differential evolution on the integer grid of the bit cell.

Each generation goes to runs/cost.tcl (verb score) as one batch of cells,
which simulates the screen benches of the cells not seen yet and returns
their scores. Every cell is evaluated once and logged in the order of its
first evaluation.

Usage: cost_evolution.py --axes N[,N...] --seed S --form full|short
                         --workers N --build DIR --log FILE --score COMMAND
"""

import argparse
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

# population of 5 a dimension and at most 10 generations after the first
POPULATION = 5
GENERATIONS = {"full": 10, "short": 1}

# a cell that cannot be written scores a volt below every other
NOWRITE_SCORE = -1.0


class Scorer:
    def __init__(self, options):
        self.options = options
        self.build = Path(options.build)
        self.known = {}
        self.order = []
        self.batches = 0

    def cells(self, population):
        columns = np.atleast_2d(population)
        return [tuple(int(round(value)) for value in column) for column in columns.T]

    def __call__(self, population):
        cells = self.cells(population)
        fresh = sorted(set(cell for cell in cells if cell not in self.known),
                       key=cells.index)
        if fresh:
            self.batches += 1
            batch = self.build / f"batch{self.batches}"
            batch.mkdir(parents=True, exist_ok=True)
            cells_path = batch / "cells.txt"
            scores_path = batch / "scores.txt"
            cells_path.write_text("".join(",".join(map(str, cell)) + "\n" for cell in fresh))
            command = shlex.split(self.options.score) + [
                "score", "-cells", str(cells_path), "-out", str(scores_path),
                "-build", str(self.build), "-workers", str(self.options.workers),
                "-form", self.options.form]
            subprocess.run(command, check=True)
            scores = read_scores(scores_path, fresh)
            for cell in fresh:
                self.known[cell] = scores[cell]
                self.order.append(cell)
        return np.array([-self.value(self.known[cell]) for cell in cells])

    @staticmethod
    def value(score):
        return NOWRITE_SCORE if score == "nowrite" else score


def read_scores(path, cells):
    scores = {}
    lines = Path(path).read_text().splitlines()
    if len(lines) != len(cells):
        raise SystemExit(f"cost_evolution: {path} holds {len(lines)} scores for {len(cells)} cells")
    for line, cell in zip(lines, cells):
        parts = line.split()
        if len(parts) != 2 or tuple(int(x) for x in parts[0].split(",")) != cell:
            raise SystemExit(f"cost_evolution: {path} holds a garbled line: {line!r}")
        if parts[1] == "nowrite":
            scores[cell] = "nowrite"
        else:
            value = float(parts[1])
            if not np.isfinite(value):
                raise SystemExit(f"cost_evolution: {path} holds a score that is not finite: {line!r}")
            scores[cell] = value
    return scores


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--axes", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--form", choices=sorted(GENERATIONS), required=True)
    parser.add_argument("--workers", type=int, required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--score", required=True)
    options = parser.parse_args()

    axes = [int(value) for value in options.axes.split(",")]
    scorer = Scorer(options)
    bounds = [(0, count - 1) for count in axes]
    result = differential_evolution(
        scorer, bounds, integrality=[True] * len(axes), seed=options.seed,
        popsize=POPULATION, maxiter=GENERATIONS[options.form], polish=False,
        vectorized=True, updating="deferred", tol=0, atol=0)

    with open(options.log, "w") as log:
        for index, cell in enumerate(scorer.order, 1):
            score = scorer.known[cell]
            text = score if score == "nowrite" else f"{score:.6f}"
            log.write(f"{index} {','.join(map(str, cell))} {text}\n")
    best = tuple(int(round(value)) for value in result.x)
    print(f"optimiser: {scorer.batches} batches, {len(scorer.order)} distinct cells, "
          f"best {best} at {-result.fun:.4f} V")


if __name__ == "__main__":
    sys.exit(main())
