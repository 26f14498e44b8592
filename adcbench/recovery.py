"""Recovery bench: an over-range frame and a reset in mid-frame, then a normal conversion."""

import sys

from . import conversion
from .convert import Schedule, convert
from .spice import Environment, command

OVER_RANGE_VOLTS = 1.25
POSITION = 181.5
RESET_PERIOD = 14
RESET_PERIODS = 2


def main():
    env = Environment()
    trim = conversion.TRIM_ZERO_CODE
    over_range = (OVER_RANGE_VOLTS - env.vrefn) / conversion.lsb(env.vrefp, env.vrefn)
    positions = (over_range, POSITION, POSITION)
    schedule = Schedule(env.fclk, len(positions))
    start = schedule.frame_edge(1, RESET_PERIOD) + schedule.period / 2
    resets = [(start, start + RESET_PERIODS * schedule.period)]
    codes, _ = convert(env, "sequence", positions, trim, read_frames=(0, 2), resets=resets)
    alone, _ = convert(env, "alone", (POSITION,), trim)

    print(f"over-range frame read {codes[0]}, after the reset {codes[1]}, alone {alone[0]}")
    print(f"over_range_code = {codes[0]}")
    print(f"recovery_error_lsb = {abs(codes[1] - alone[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(command("recovery", main))
