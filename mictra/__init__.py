"""Mictra: sizing, layout and sign-off of the MEA electrode front end on IHP SG13G2."""

import os

# OpenBLAS picks its kernels by CPU, and other kernels round the optimiser's steps otherwise, which
# moves the sized widths by a grid step. Haswell's run on every x86-64 CPU with AVX2. This only
# takes where mictra is imported before numpy, so make exports it as well.
os.environ.setdefault("OPENBLAS_CORETYPE", "Haswell")

KIT = "ihp-sg13g2"


def read_toml(path, what, error):
    """A TOML file as a dict; a missing or garbled file raises `error` naming it as `what`."""
    import tomllib
    from pathlib import Path

    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{what} {path}: {failure.strerror}") from failure
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{what} {path} is not valid TOML: {failure}") from failure
