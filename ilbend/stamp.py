"""The date written into SPEF (*DATE) and SDF (DATE): never the wall clock unless asked.

Two runs give byte-identical files: the date is $SOURCE_DATE_EPOCH (seconds since 1970, UTC; the
reproducible-builds convention) when it is set, else the epoch itself.
"""
from __future__ import annotations

import datetime
import os

from .errors import IlbendError


def output_date() -> str:
    """'Thu Jan 01 00:00:00 1970' style date of $SOURCE_DATE_EPOCH (UTC), or of 0 when unset."""
    text = os.environ.get("SOURCE_DATE_EPOCH", "").strip() or "0"
    try:
        seconds = int(text)
    except ValueError:
        raise IlbendError(f"SOURCE_DATE_EPOCH={text!r} is not a whole number of seconds; unset it or give one") \
            from None
    when = datetime.datetime.fromtimestamp(seconds, tz=datetime.timezone.utc)
    return when.strftime("%a %b %d %H:%M:%S %Y")
