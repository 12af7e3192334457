#!/usr/bin/env python3
# ----------------------------------------------------------------
# wiring.py
# Fuse pattern coverage of bit wiring errors
# ----------------------------------------------------------------
import itertools

BITS = 6
PLAN_PATTERNS = ["000000", "111111", "101010", "010101"]
ADDED_PATTERNS = ["001100", "110000"]


def read_word(pattern, wiring):
    # Patterns are written TRIM5 first. Bit i of the word reads fuse wiring[i].
    fuse = [int(pattern[BITS - 1 - i]) for i in range(BITS)]
    word = [fuse[wiring[i]] for i in range(BITS)]
    return "".join(str(word[i]) for i in reversed(range(BITS)))


def caught(wiring, patterns):
    return any(read_word(p, wiring) != p for p in patterns)


def wiring_classes():
    identity = tuple(range(BITS))
    every_map = [m for m in itertools.product(range(BITS), repeat=BITS) if m != identity]
    swaps = [m for m in every_map if len(set(m)) == BITS]

    # one fuse copied onto one or more other bits, the rest correct
    copies = []
    for source in range(BITS):
        others = [b for b in range(BITS) if b != source]
        for size in range(1, BITS):
            for targets in itertools.combinations(others, size):
                copies.append(tuple(source if b in targets else b for b in range(BITS)))

    shared = [m for m in every_map if len(set(m)) < BITS]
    return [("bit permutations", swaps),
            ("one fuse copied to other bits", copies),
            ("every map with a shared fuse", shared)]


def main():
    print(f"{'wiring error':32s} {'count':>6s} {'missed, 4 patterns':>19s} {'missed, 6 patterns':>19s}")
    for name, wirings in wiring_classes():
        missed_plan = sum(not caught(m, PLAN_PATTERNS) for m in wirings)
        missed_all = sum(not caught(m, PLAN_PATTERNS + ADDED_PATTERNS) for m in wirings)
        print(f"{name:32s} {len(wirings):6d} {missed_plan:19d} {missed_all:19d}")

    example = (2, 1, 0, 3, 4, 5)
    print(f"example: TRIM0 and TRIM2 swapped reads {read_word('101010', example)} for 101010"
          f" and {read_word('001100', example)} for 001100")


if __name__ == "__main__":
    main()
