#==============================================================================
# search.py : column order search for one cell
#==============================================================================

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from dcvsl import Frame, LayoutError, read_cdl, route, solve
from draw import load_rules
from place import candidates, fingers_of, order_of
from route import RouteError

TRIES = 48


def _attempt(job):
    cdl, order = job
    frame = Frame(load_rules())
    ports, devices = read_cdl(cdl)
    placement = next(candidates(fingers_of(devices), frame.split_max, order))
    plan = solve(placement, frame, ports)
    try:
        routed = route(plan, frame)
    except (RouteError, LayoutError) as error:
        return order, plan.sites, None, str(error)
    return order, plan.sites, routed.met1_area, ""


def search(cdl, tries=TRIES, jobs=2):
    """The narrowest routable column order of a cell, trying the most promising first."""
    frame = Frame(load_rules())
    ports, devices = read_cdl(cdl)
    plans = []
    for placement in candidates(fingers_of(devices), frame.split_max):
        try:
            plans.append(solve(placement, frame, ports))
        except LayoutError:
            continue
    if not plans:
        raise LayoutError(f"{cdl}: no placement fits the row")
    plans.sort(key=lambda plan: (plan.sites, plan.spread))
    jobs_list = [(str(cdl), order_of(plan.placement)) for plan in plans[:tries]]
    results = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for order, sites, met1, error in pool.map(_attempt, jobs_list):
            print(f"{sites} sites  " + (f"routed, met1 {met1:.3f} um2  {json.dumps(order)}" if met1 is not None
                                        else error), flush=True)
            if met1 is not None:
                results.append((sites, met1, order))
    if not results:
        raise LayoutError(f"{cdl}: none of {len(jobs_list)} placements routed")
    return min(results, key=lambda result: (result[0], result[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the column order of one cell.")
    parser.add_argument("cdl")
    parser.add_argument("--tries", type=int, default=TRIES)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        sites, met1, order = search(args.cdl, args.tries, args.jobs)
    except LayoutError as error:
        sys.exit(f"search: {error}")
    print(f"best: {sites} sites, met1 {met1:.3f} um2")
    print(json.dumps(order))


if __name__ == "__main__":
    main()
