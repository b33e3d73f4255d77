"""The settings that signoff gives a command bench in its environment."""

import os

BENCH_KEYS = ("NETLIST", "HEADER", "VDD", "DIR")


class BenchEnvironmentError(Exception):
    pass


def signoff_environment(keys=BENCH_KEYS, what="the bench"):
    """SIGNOFF_KEY for each of KEYS, by key, with VDD read as a number. A key that is unset or empty, or a VDD that
    is no number, fails: WHAT names the program in the message."""
    found = {key: os.environ.get(f"SIGNOFF_{key}") for key in keys}
    unset = [f"SIGNOFF_{key}" for key, value in found.items() if not value]
    if unset:
        raise BenchEnvironmentError(f"{', '.join(unset)} not set; {what} runs under signoff")
    if "VDD" in found:
        try:
            found["VDD"] = float(found["VDD"])
        except ValueError:
            raise BenchEnvironmentError(f"SIGNOFF_VDD is no number: {found['VDD']}") from None
    return found
