"""Fixed GDS time stamps"""

from __future__ import annotations

import struct
import sys
from pathlib import Path

BGNLIB = 0x01
BGNSTR = 0x05


class StampError(ValueError):
    pass


def pin_dates(data: bytes) -> bytes:
    """Copy each library and structure creation date over its modification date.

    Magic's `gds datestamp 0` fixes the creation date only and still writes the
    wall clock as the modification date, so two builds of one cell differ.
    """
    out = bytearray(data)
    offset = 0
    while offset < len(out):
        if offset + 4 > len(out):
            raise StampError(f"truncated record header at byte {offset}")
        length, kind = struct.unpack(">HB", out[offset:offset + 3])
        if length < 4 or offset + length > len(out):
            raise StampError(f"bad record length {length} at byte {offset}")
        if kind in (BGNLIB, BGNSTR):
            if length != 28:
                raise StampError(f"date record of {length} bytes at byte {offset}")
            created = out[offset + 4:offset + 16]
            out[offset + 16:offset + 28] = created
        if kind == 0x04:  # ENDLIB
            return bytes(out)
        offset += length
    raise StampError("no ENDLIB record")


def main(argv=None) -> int:
    for name in (argv if argv is not None else sys.argv[1:]):
        path = Path(name)
        path.write_bytes(pin_dates(path.read_bytes()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
