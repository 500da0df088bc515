"""The register map of doc/registers.rst against the driver's C header."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "registers.rst"
HEADER = ROOT / "driver" / "oliphase.h"
COLUMNS = ["Address", "Register", "Field", "Bits", "Width", "Reset", "Access", "Meaning"]
ACCESS = ("rw", "ro", "wo")
WORD = 0xFFFF


class MapError(ValueError):
    pass


@dataclass
class Field:
    address: int
    register: str
    name: str
    high: int
    low: int
    width: int
    reset: int
    access: str

    @property
    def mask(self):
        return ((1 << (self.high - self.low + 1)) - 1) << self.low

    @property
    def macro(self):
        return f"OLIPHASE_{self.register}_{self.name.upper()}"


def list_table_rows(text):
    """Rows of the one list-table between the register map's markers, each a list of cells."""
    try:
        body = text.split(".. register-map-start", 1)[1].split(".. register-map-end", 1)[0]
    except IndexError as error:
        raise MapError("the register map's markers are missing") from error
    rows = []
    for line in body.splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:].strip()])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:].strip())
        elif stripped and rows and not stripped.startswith(":") and line.startswith("       "):
            rows[-1][-1] += " " + stripped
    if not rows:
        raise MapError("the register map holds no table")
    return rows


def parse_bits(text):
    match = re.fullmatch(r"(\d+)(?::(\d+))?", text)
    if not match:
        raise MapError(f"bits '{text}' unreadable")
    high = int(match.group(1))
    low = int(match.group(2)) if match.group(2) is not None else high
    if not 0 <= low <= high <= 15:
        raise MapError(f"bits '{text}' outside a 16-bit register")
    return high, low


def read_doc(path=DOC):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"no register map at {path}")
    rows = list_table_rows(path.read_text())
    if rows[0] != COLUMNS:
        raise MapError(f"register map columns {rows[0]}, expected {COLUMNS}")
    fields = []
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise MapError(f"register map row of {len(row)} cells: {row}")
        address, register, name, bits, width, reset, access, _ = row
        try:
            address = int(address, 16)
            width = int(width)
            reset = int(reset)
        except ValueError as error:
            raise MapError(f"register map row unreadable: {row}") from error
        high, low = parse_bits(bits)
        if access not in ACCESS:
            raise MapError(f"access '{access}' of {register}.{name} is not one of {ACCESS}")
        entry = Field(address, register.strip("`"), name.strip("`"), high, low, width, reset,
                      access)
        if width != high - low + 1:
            raise MapError(f"{entry.register}.{entry.name}: width {width} against bits {bits}")
        if not 0 <= reset < 1 << width:
            raise MapError(f"{entry.register}.{entry.name}: reset {reset} does not fit")
        fields.append(entry)
    return fields


def read_header(path=HEADER):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"no driver header at {path}")
    macros = {}
    for name, value in re.findall(r"^#define\s+(OLIPHASE_\w+)\s+(0x[0-9A-Fa-f]+|\d+)u?\s*$",
                                  path.read_text(), flags=re.MULTILINE):
        macros[name] = int(value, 0)
    if not macros:
        raise MapError(f"no register macros in {path}")
    return macros


def compare(fields, macros):
    """Every difference between the doc's fields and the header's macros, as sentences."""
    problems = []

    def expect(name, value, what):
        if name not in macros:
            problems.append(f"{name} is missing from the header ({what})")
        elif macros[name] != value:
            problems.append(f"{name} is {macros[name]:#x} in the header, {value:#x} in the doc")

    registers = {}
    for entry in fields:
        registers.setdefault(entry.register, []).append(entry)
    for register, entries in registers.items():
        if len({entry.address for entry in entries}) != 1:
            problems.append(f"{register} has more than one address in the doc")
        expect(f"OLIPHASE_{register}", entries[0].address, "address")
        reset = sum(entry.reset << entry.low for entry in entries)
        expect(f"OLIPHASE_{register}_RESET", reset, "reset value")
        writable = sum(entry.mask for entry in entries if entry.access != "ro")
        if writable:
            expect(f"OLIPHASE_{register}_WRITABLE", writable, "writable bits")
        elif f"OLIPHASE_{register}_WRITABLE" in macros:
            problems.append(f"{register} is read-only in the doc but writable in the header")
        used = 0
        for entry in entries:
            if used & entry.mask:
                problems.append(f"{register}.{entry.name} overlaps another field")
            used |= entry.mask
            expect(f"{entry.macro}_MASK", entry.mask, "field mask")
            expect(f"{entry.macro}_SHIFT", entry.low, "field shift")

    # the other way round: nothing in the header that the doc lacks
    addresses = {f"OLIPHASE_{register}" for register in registers}
    known_masks = {f"{entry.macro}_MASK" for entry in fields}
    for name in macros:
        if name.endswith("_MASK") and name not in known_masks:
            problems.append(f"{name} is in the header but not in the doc")
        if name.endswith("_RESET") and name[:-len("_RESET")] not in addresses:
            problems.append(f"{name} is in the header but its register is not in the doc")
    if sorted(entries[0].address for entries in registers.values()) != list(range(16)):
        problems.append("the doc's addresses are not 0 to 15 once each")
    if macros.get("OLIPHASE_REGISTERS") != len(registers):
        problems.append(f"OLIPHASE_REGISTERS differs from the doc's {len(registers)} registers")
    return problems


def reset_words(fields):
    """Reset value of each register, by address, from the doc."""
    words = {}
    for entry in fields:
        words[entry.address] = words.get(entry.address, 0) | (entry.reset << entry.low)
    return words
