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
    cdl, order, slack, met1 = job
    frame = Frame(load_rules())
    ports, devices = read_cdl(cdl)
    placement = next(candidates(fingers_of(devices), frame.split_max, order))
    plan = solve(placement, frame, ports, slack)
    try:
        routed = route(plan, frame, met1)
    except (RouteError, LayoutError) as error:
        return order, plan.sites, None, str(error)
    return order, plan.sites, routed.met1_area, ""


def search(cdl, tries=TRIES, jobs=2, slack=0, met1=True):
    """The narrowest routable column order of a cell, trying the most promising first.
    Without met1 the router closes every net in li1 and poly."""
    frame = Frame(load_rules())
    ports, devices = read_cdl(cdl)
    plans = []
    for placement in candidates(fingers_of(devices), frame.split_max):
        try:
            plans.append(solve(placement, frame, ports, slack))
        except LayoutError:
            continue
    if not plans:
        raise LayoutError(f"{cdl}: no placement fits the row")
    plans.sort(key=lambda plan: (plan.sites, plan.spread))

    # Placements that differ only in what the order does not hold are tried once
    jobs_list, seen, widths = [], set(), []
    for plan in plans:
        order = order_of(plan.placement)
        key = json.dumps(order)
        if key not in seen:
            seen.add(key)
            jobs_list.append((str(cdl), order, slack, met1))
            widths.append(plan.sites)
        if len(jobs_list) == tries:
            break
    print(f"{len(plans)} placements fit the row; trying the {len(jobs_list)} narrowest orders, "
          f"{widths[0]} to {widths[-1]} sites", flush=True)
    results = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for order, sites, area, error in pool.map(_attempt, jobs_list):
            if slack:
                order = {**order, "slack": slack}
            if not met1:
                order = {**order, "met1": False}
            print(f"{sites} sites  " + (f"routed, met1 {area:.3f} um2  {json.dumps(order)}" if area is not None
                                        else error), flush=True)
            if area is not None:
                results.append((sites, area, order))
    if not results:
        raise LayoutError(f"{cdl}: none of the {len(jobs_list)} orders tried routed")
    return min(results, key=lambda result: (result[0], result[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the column order of one cell.")
    parser.add_argument("cdl")
    parser.add_argument("--tries", type=int, default=TRIES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--slack", type=int, default=0, help="nm added to every column pitch")
    parser.add_argument("--no-met1", dest="met1", action="store_false", help="route without met1 beyond the rails")
    args = parser.parse_args(argv)
    if args.tries < 1 or args.jobs < 1 or args.slack < 0:
        parser.error("--tries and --jobs must be above zero and --slack not below it")
    try:
        sites, met1, order = search(args.cdl, args.tries, args.jobs, args.slack, args.met1)
    except LayoutError as error:
        sys.exit(f"search: {error}")
    print(f"best: {sites} sites, met1 {met1:.3f} um2")
    print(json.dumps(order))


if __name__ == "__main__":
    main()
