import argparse
import itertools
import math
import pathlib
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor

from osalna import model, spice

FIGURES = ("s21_db", "nf_db")
Q1_PLAYERS = {"gm1": ["q1_gm"], "rb1": ["q1_rb"], "cpi1": ["q1_cpi"]}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class SharesError(RuntimeError):
    pass


# SHAPLEY

def shapley(evaluate, players):
    """Each player's share of evaluate(all moved) - evaluate(none moved).

    evaluate takes the frozenset of players moved to their end values and returns a
    dict of figures. A share is the player's marginal change averaged over every order
    of substitution, so the shares of each figure sum to its total change.
    """
    players = list(players)
    if len(set(players)) != len(players) or not players:
        raise SharesError(f"players must be distinct and at least one: {players}")
    values = {}
    for size in range(len(players) + 1):
        for coalition in itertools.combinations(players, size):
            values[frozenset(coalition)] = evaluate(frozenset(coalition))
    names = values[frozenset()].keys()
    count = len(players)
    shares = {player: dict.fromkeys(names, 0.0) for player in players}
    for player in players:
        others = [other for other in players if other != player]
        for size in range(count):
            weight = math.factorial(size) * math.factorial(count - size - 1) / math.factorial(count)
            for coalition in itertools.combinations(others, size):
                before = values[frozenset(coalition)]
                after = values[frozenset(coalition) | {player}]
                for name in names:
                    shares[player][name] += weight * (after[name] - before[name])
    total = {name: values[frozenset(players)][name] - values[frozenset()][name] for name in names}
    return shares, total


def mixed(start, end, players, coalition):
    """Parameter values with the coalition's keys at their end values, the rest at start."""
    values = dict(start)
    for player in coalition:
        for key in players[player]:
            values[key] = end[key]
    return values


# MODEL DECKS

def deck_parameters(deck):
    """The .param values of a model deck as strings, keyed by name."""
    found = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", pathlib.Path(deck).read_text(), re.MULTILINE)
    if not found:
        raise SharesError(f"{deck} sets no parameters")
    return dict(found)


def _evaluate(job):
    sp_deck, noise_deck, values, folder = job
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pathlib.Path(sp_deck).parent / ".spiceinit", folder / ".spiceinit")
    return model.evaluate(sp_deck, noise_deck, values, folder)


def corner_pair(start, end, work, pool):
    """Shares of gm1, RB1, C_pi1 and the rest between the model runs in two corner folders.

    The rest is every other parameter of the corner, the passives and the temperature
    with it, so a coalition that holds the rest runs the end corner's decks with Q1's
    named parameters taken from the coalition.
    """
    start, end = pathlib.Path(start), pathlib.Path(end)
    first, last = deck_parameters(start / "model_sp.cir"), deck_parameters(end / "model_sp.cir")
    players = dict(Q1_PLAYERS, rest=[])
    jobs = {}
    for size in range(len(players) + 1):
        for coalition in itertools.combinations(players, size):
            corner = end if "rest" in coalition else start
            values = {key: (last if player in coalition else first)[key]
                      for player, keys in Q1_PLAYERS.items() for key in keys}
            tag = "_".join(sorted(coalition)) or "none"
            jobs[frozenset(coalition)] = (corner / "model_sp.cir", corner / "model_noise.cir", values,
                                          pathlib.Path(work) / tag)
    keys = list(jobs)
    results = dict(zip(keys, pool.map(_evaluate, [jobs[key] for key in keys])))
    return shapley(lambda coalition: results[coalition], players)


def table(rows, figure, title):
    """An RST list-table of the shares of one figure, in dB."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - from", "     - to", "     - change", "     - gm1", "     - RB1", "     - C_pi1", "     - rest"]
    for start, end, shares, total in rows:
        cells = [start, end, f"{total[figure]:+.3f}"]
        cells += [f"{shares[player][figure]:+.3f}" for player in ("gm1", "rb1", "cpi1", "rest")]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Shapley shares of the model's corner-to-corner changes")
    parser.add_argument("runs", help="folder holding one model run folder for each corner")
    parser.add_argument("output", help="RST file for the tables")
    parser.add_argument("--work", default="build/shares")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--commit", default="an unnamed commit", help="commit of the circuits that the runs used")
    arguments = parser.parse_args(argv)
    runs = pathlib.Path(arguments.runs)
    missing = [corner for corner in CORNERS if not (runs / corner / "model_sp.cir").is_file()]
    if missing:
        raise SharesError(f"no model run in {runs} for {', '.join(missing)}")

    rows = []
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for start, end in itertools.combinations(CORNERS, 2):
            shares, total = corner_pair(runs / start, runs / end, pathlib.Path(arguments.work) / f"{start}_{end}",
                                        pool)
            for figure in FIGURES:
                drift = abs(sum(shares[player][figure] for player in shares) - total[figure])
                if drift > 1e-9:
                    raise SharesError(f"{start} to {end}: {figure} shares miss the change by {drift}")
            rows.append((start, end, shares, total))

    text = [f".. Generated by python3 -m osalna.shares {arguments.runs} {arguments.output}; do not edit.", "",
            f"From the model bench at the five corners on {arguments.commit} (``make shares``).", "",
            table(rows, "s21_db", "Shares of the change in S21 at 5.8 GHz (model, dB)"), "",
            table(rows, "nf_db", "Shares of the change in NF at 5.8 GHz (model, dB)"), ""]
    pathlib.Path(arguments.output).write_text("\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SharesError, model.ModelError, spice.NgspiceError, ValueError, OSError) as failure:
        print(f"shares: {failure}", file=sys.stderr)
        sys.exit(1)
