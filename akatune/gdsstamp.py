"""Fixed GDS time stamps"""

from __future__ import annotations

import struct
import sys
from pathlib import Path

BGNLIB = 0x01
BGNSTR = 0x05
ENDLIB = 0x04


class StampError(ValueError):
    pass


def records(data: bytes):
    """Yield the type and bytes of each GDS record, refusing a truncated stream."""
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise StampError(f"truncated record header at byte {offset}")
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            raise StampError(f"bad record length {length} at byte {offset}")
        yield offset, kind, data[offset:offset + length]
        offset += length


def pin_dates(data: bytes) -> bytes:
    """Copy each library and structure creation date over its modification date.

    Magic's `gds datestamp 0` fixes the creation date only and still writes the
    wall clock as the modification date, so two builds of one cell differ.
    """
    out = bytearray(data)
    for offset, kind, record in records(data):
        if kind in (BGNLIB, BGNSTR):
            if len(record) != 28:
                raise StampError(f"date record of {len(record)} bytes at byte {offset}")
            out[offset + 16:offset + 28] = record[4:16]
        if kind == ENDLIB:
            return bytes(out)
    raise StampError("no ENDLIB record")


def main(argv=None) -> int:
    for name in (argv if argv is not None else sys.argv[1:]):
        path = Path(name)
        path.write_bytes(pin_dates(path.read_bytes()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
