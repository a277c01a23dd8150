# ----------------------------------------------------------------------
# common.py  Helpers that the studies share
# ----------------------------------------------------------------------

import math


class StudyError(Exception):
    pass


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: value is {text}")
    return value
