#==============================================================================
# testbench.py : Icarus runs of the comparator against the reference
#==============================================================================

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "layout"))
from generate import WIDTHS, BlockError, checked_bits, module_name, netlist
from kit import KITS
from reference import compare

BUILD        = ROOT / "build" / "icarus"
MODELS       = ROOT / "verilog"
KIT_MODELS   = Path("libs.ref") / "sky130_fd_sc_hd" / "verilog"
KIT_FILES    = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES      = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
PERIOD_NS    = 10
SAMPLE_NS    = 4            # after the rising edge
SEED         = 16
RANDOM_PAIRS = 2000
EQUAL_SHARE  = 8            # one random pair in this many has equal operands
DEFAULT_BITS = (4, 16)
RESULT       = re.compile(r"^(\d+) ([01xz]{2}) ([01xz])$")


class BenchError(RuntimeError):
    pass


class Outcome(NamedTuple):
    passed: int
    failed: int
    first_mismatch: str


#------------------------------------------------------------------------------
# Vectors
#------------------------------------------------------------------------------

def exhaustive(bits):
    """Every operand pair unsigned, then signed, then in both modes with TC changing on every vector."""
    pairs = [(a, b) for a in range(1 << bits) for b in range(1 << bits)]
    return ([(a, b, 0) for a, b in pairs]
            + [(a, b, 1) for a, b in pairs]
            + [(a, b, tc) for a, b in pairs for tc in (0, 1)])


def seeded(bits, seed=SEED, count=RANDOM_PAIRS):
    """Directed vectors around equality and the sign bit, then seeded random pairs."""
    generator = random.Random(seed)
    sign = 1 << (bits - 1)
    full = (1 << bits) - 1
    vectors = []

    # equal operands
    for operand in (0, full, sign, sign - 1, *(generator.getrandbits(bits) for _ in range(8))):
        vectors += [(operand, operand, 0), (operand, operand, 1)]

    # single-bit differences
    for position in range(bits):
        base = generator.getrandbits(bits)
        other = base ^ (1 << position)
        for tc in (0, 1):
            vectors += [(base, other, tc), (other, base, tc)]

    # TC toggled with the operands held
    for a, b in ((sign, sign - 1), (sign - 1, sign), (sign, sign), (sign - 1, sign - 1), (0, full)):
        vectors += [(a, b, tc) for tc in (0, 1, 0, 1)]

    # random pairs
    for _ in range(count):
        a = generator.getrandbits(bits)
        b = a if generator.randrange(EQUAL_SHARE) == 0 else generator.getrandbits(bits)
        vectors.append((a, b, generator.getrandbits(1)))
    return vectors


def vectors_for(bits):
    return exhaustive(bits) if bits == 4 else seeded(bits)


#------------------------------------------------------------------------------
# Files and tools
#------------------------------------------------------------------------------

def kit_models():
    pdk = os.environ.get("PDK", "sky130A")
    root = os.environ.get("PDK_ROOT")
    if pdk not in KITS:
        raise BenchError(f"kit {pdk!r} is not supported; the block is built for {', '.join(sorted(KITS))}")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(root) / pdk / KIT_MODELS / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing from the kit")
    return paths


def oprix_models(folder=MODELS):
    paths = sorted(Path(folder).glob("*.v"))
    if not paths:
        raise BenchError(f"no cell models in {folder}")
    return paths


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def testbench(bits, count):
    module = module_name(bits)
    return f"""\
//{"=" * 78}
// tb_{module}.v : vectors through {module}, written by block/testbench.py
//{"=" * 78}

`timescale 1ns / 1ps

module tb_{module};
  localparam BITS  = {bits};
  localparam COUNT = {count};

  reg  [2*BITS:0] vectors [0:COUNT-1];
  reg             CLK = 1'b0;
  reg             TC  = 1'b0;
  reg  [BITS-1:0] A   = {{BITS{{1'b0}}}};
  reg  [BITS-1:0] B   = {{BITS{{1'b0}}}};
  wire [1:0]      OUT;
  wire            GT;
  integer         n;

  {module} dut (.CLK(CLK), .A(A), .B(B), .TC(TC), .OUT(OUT), .GT(GT));

  // The vector applied before edge n leaves the output registers at edge n + 1.
  initial begin
    $readmemh("{module}.hex", vectors);
    for (n = 0; n <= COUNT; n = n + 1) begin
      if (n < COUNT)
        {{TC, A, B}} = vectors[n];
      #{PERIOD_NS // 2} CLK = 1'b1;
      #{SAMPLE_NS} if (n > 0)
        $display("%0d %b %b", n - 1, OUT, GT);
      #{PERIOD_NS // 2 - SAMPLE_NS} CLK = 1'b0;
    end
    $finish(0);
  end
endmodule
"""


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(bits, vectors=None, folder=BUILD, models=MODELS):
    """Outcome of one Icarus run of the comparator over the vectors (a, b, tc)."""
    try:
        bits = checked_bits(bits)
    except BlockError as error:
        raise BenchError(str(error)) from None
    vectors = vectors_for(bits) if vectors is None else vectors
    module = module_name(bits)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    sources = oprix_models(models) + kit_models()
    used = set(re.findall(r"^  (oprix_dcvsl__\w+) ", netlist(bits), re.M))
    missing = sorted(cell for cell in used if not (Path(models) / f"{cell}.v").is_file())
    if missing:
        raise BenchError(f"no model of {', '.join(missing)} in {models}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / f"{module}.v"
    bench = folder / f"tb_{module}.v"
    design.write_text(netlist(bits))
    bench.write_text(testbench(bits, len(vectors)))
    digits = (2 * bits + 4) // 4
    (folder / f"{module}.hex").write_text(
        "".join(f"{(tc << 2 * bits) | (a << bits) | b:0{digits}x}\n" for a, b, tc in vectors))

    compiled = folder / f"tb_{module}.vvp"
    done = subprocess.run([iverilog, *DEFINES, "-s", f"tb_{module}", "-o", str(compiled),
                           str(bench), str(design), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {module}:\n{done.stderr.strip()}")
    if done.stderr.strip():
        raise BenchError(f"iverilog warned on {module}:\n{done.stderr.strip()}")

    done = subprocess.run([vvp, "-n", compiled.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on {module} (exit {done.returncode}):\n{(done.stdout + done.stderr).strip()}")
    if done.stderr.strip():
        raise BenchError(f"vvp reported on {module}:\n{done.stderr.strip()}")
    return judged(module, bits, vectors, done.stdout)


def judged(module, bits, vectors, output):
    seen = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            raise BenchError(f"{module}: cannot read the simulator line {line!r}")
        seen[int(match[1])] = (match[2], match[3])

    passed = failed = 0
    first = ""
    digits = (bits + 3) // 4
    for n, (a, b, tc) in enumerate(vectors):
        out, gt = compare(a, b, tc, bits)
        expected = (f"{out:02b}", str(gt))
        got = seen.get(n, ("none", "none"))
        if got == expected:
            passed += 1
            continue
        failed += 1
        if not first:
            first = (f"{module}: first mismatch at vector {n} (A=0x{a:0{digits}x} B=0x{b:0{digits}x} TC={tc}): "
                     f"expected OUT={expected[0]} GT={expected[1]}, got OUT={got[0]} GT={got[1]}")
    return Outcome(passed, failed, first)


def main():
    parser = argparse.ArgumentParser(description="Run the comparator in Icarus Verilog against the reference.")
    parser.add_argument("--bits", help=f"one operand width of {', '.join(map(str, WIDTHS))} "
                                       f"(default {' and '.join(map(str, DEFAULT_BITS))})")
    parser.add_argument("--models", type=Path, default=MODELS,
                        help=f"folder of the Oprix cell models (default {MODELS.relative_to(ROOT)})")
    arguments = parser.parse_args()

    passed = failed = 0
    try:
        for bits in [arguments.bits] if arguments.bits else DEFAULT_BITS:
            outcome = run(bits, models=arguments.models)
            print(f"{module_name(bits):12} {outcome.passed + outcome.failed:6} vectors {outcome.failed:6} failed")
            if outcome.first_mismatch:
                print(outcome.first_mismatch)
            passed += outcome.passed
            failed += outcome.failed
    except BenchError as error:
        sys.exit(f"testbench.py: {error}")

    print(f"{passed} passed, {failed} failed")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
