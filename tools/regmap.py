#!/usr/bin/env python3
"""Write the datasheet's register tables from the C header that the bring-up code uses.

Generator of the block between `<!-- registers: begin -->` and `<!-- registers: end -->` in
doc/datasheet.md, which says that it is generated, by this script, from the header.

The header (sw/txclk_regs.h) is the source. Offsets are the defines under the comment that
begins "register offsets" (which also gives the register width, "16-bit registers"); a field is
a define TXCLK_<REGISTER>_<FIELD>[_MASK] whose comment reads "ACCESS, reset VALUE: meaning"; a
register with no field defines is one field as wide as the register, described by the comment
on its offset; a value of field F is a define TXCLK_<F>_<NAME> with a comment. Every define
with a comment must be one of these, and fields must not overlap: anything else stops the
script. Reserved bits are the bits of no field.

    python3 tools/regmap.py            # rewrite the block in doc/datasheet.md
    python3 tools/regmap.py --check    # exit 1 when the committed block differs
"""
import argparse
import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "sw" / "txclk_regs.h"
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN, END = "<!-- registers: begin -->", "<!-- registers: end -->"
ACCESS = ("RW", "R", "W", "RW1C")

DEFINE = re.compile(r"^#define\s+(\w+)\s+(.*?)\s*(?:/\*\s*(.*?)\s*\*/)?\s*$")
FIELD_NOTE = re.compile(r"^(\w+), reset (\w+): (.+)$")


class MapError(ValueError):
    pass


def evaluate(text, known):
    """The value of a define's C expression: integer literals (u suffix), earlier defines,
    shifts, or, and, add, subtract, parentheses."""
    expr = re.sub(r"\b(0[xX][0-9A-Fa-f]+|\d+)[uUlL]+\b", r"\1", text)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise MapError(f"{text}: {node.id} is not defined above")
            return known[node.id]
        if isinstance(node, ast.BinOp):
            ops = {ast.LShift: lambda a, b: a << b, ast.RShift: lambda a, b: a >> b,
                   ast.BitOr: lambda a, b: a | b, ast.BitAnd: lambda a, b: a & b,
                   ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b}
            if type(node.op) in ops:
                return ops[type(node.op)](value(node.left), value(node.right))
        raise MapError(f"unparsed expression in a define: {text}")

    try:
        return value(ast.parse(expr, mode="eval"))
    except SyntaxError:
        raise MapError(f"unparsed expression in a define: {text}") from None


def defines(text):
    """[(name, value, comment or None)] in the header's order, and the offsets block's
    comment and names."""
    known, found, offsets, width = {}, [], [], None
    in_offsets = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("/*") and "register offsets" in stripped:
            in_offsets = True
            bits = re.search(r"(\d+)-bit registers", stripped)
            if not bits:
                raise MapError("the register offsets comment does not give the width "
                               "('16-bit registers')")
            width = int(bits.group(1))
            continue
        if not stripped:
            in_offsets = False
            continue
        match = DEFINE.match(stripped)
        if not match:
            continue
        name, expr, comment = match.groups()
        if not expr:
            continue  # the include guard
        known[name] = evaluate(expr, known)
        found.append((name, known[name], comment))
        if in_offsets:
            offsets.append(name)
    if not offsets:
        raise MapError("no register offsets: no comment beginning 'register offsets' followed "
                       "by its defines")
    return found, offsets, width, known


def span(mask, width, name):
    """(msb, lsb) of a contiguous mask within the register."""
    if mask <= 0 or mask >> width:
        raise MapError(f"{name}: mask {mask:#x} is not within {width} bits")
    lsb = (mask & -mask).bit_length() - 1
    msb = mask.bit_length() - 1
    if mask != ((1 << (msb + 1)) - (1 << lsb)):
        raise MapError(f"{name}: mask {mask:#x} is not contiguous")
    return msb, lsb


def field_note(name, comment, known):
    match = FIELD_NOTE.match(comment)
    if not match:
        raise MapError(f"{name}: comment is not 'ACCESS, reset VALUE: meaning': {comment}")
    access, reset, meaning = match.groups()
    if access not in ACCESS:
        raise MapError(f"{name}: access {access} is not one of {', '.join(ACCESS)}")
    if reset in known:
        value = known[reset]
    else:
        try:
            value = int(reset, 0)
        except ValueError:
            raise MapError(f"{name}: reset {reset} is neither a number nor a define") from None
    return access, value, meaning


def parse(text):
    """The register map: [{name, offset, meaning, width, fields: [{name, msb, lsb, access,
    reset, meaning, values: [(value, name, meaning)]}]}] in offset order."""
    found, offsets, width, known = defines(text)
    prefix = "TXCLK_"
    registers = {}
    for name, value, comment in found:
        if name in offsets:
            if not comment:
                raise MapError(f"{name}: a register offset needs a comment giving its meaning")
            registers[name[len(prefix):]] = {"name": name[len(prefix):], "offset": value,
                                              "comment": comment, "width": width, "fields": []}
    used = set(offsets)
    # fields: TXCLK_<REG>_<FIELD>[_MASK] with a field comment
    for name, value, comment in found:
        if name in used or not comment:
            continue
        reg = next((r for r in sorted(registers, key=len, reverse=True)
                    if name.startswith(f"{prefix}{r}_")), None)
        if reg is None or not FIELD_NOTE.match(comment):
            continue
        field = name[len(prefix) + len(reg) + 1:]
        if field == "MASK" or field.endswith("_MASK"):
            field = field[:-len("MASK")].rstrip("_")
        field = field or reg
        msb, lsb = span(value, width, name)
        shift = known.get(f"{prefix}{reg}_{field}_SHIFT")
        if shift is not None and shift != lsb:
            raise MapError(f"{name}: the shift define says {shift}, the mask starts at {lsb}")
        access, reset, meaning = field_note(name, comment, known)
        if reset >> (msb - lsb + 1):
            raise MapError(f"{name}: reset {reset} does not fit bits {msb}:{lsb}")
        registers[reg]["fields"].append({"name": field.lower(), "define": name, "msb": msb,
                                         "lsb": lsb, "access": access, "reset": reset,
                                         "meaning": meaning, "values": []})
        used.add(name)
    # a register without field defines is one field; its offset comment is the field's
    for reg in registers.values():
        if not reg["fields"]:
            access, reset, meaning = field_note(f"{prefix}{reg['name']}", reg["comment"], known)
            reg["fields"].append({"name": reg["name"].lower(), "define": f"{prefix}{reg['name']}",
                                  "msb": width - 1, "lsb": 0, "access": access, "reset": reset,
                                  "meaning": meaning, "values": []})
            reg["meaning"] = meaning
        else:
            if FIELD_NOTE.match(reg["comment"]):
                raise MapError(f"{prefix}{reg['name']}: a field comment on a register with fields")
            reg["meaning"] = reg["comment"]
        taken = 0
        for field in reg["fields"]:
            mask = (1 << (field["msb"] + 1)) - (1 << field["lsb"])
            if taken & mask:
                raise MapError(f"{field['define']}: overlaps another field of {reg['name']}")
            taken |= mask
        reg["fields"].sort(key=lambda f: f["lsb"])
    # values: TXCLK_<FIELD>_<NAME> with a comment
    fields = {f["name"].upper(): f for reg in registers.values() for f in reg["fields"]}
    for name, value, comment in found:
        if name in used or not comment:
            continue
        owner = next((f for f in sorted(fields, key=len, reverse=True)
                      if name.startswith(f"{prefix}{f}_")), None)
        if owner is None:
            if any(name.startswith(f"{prefix}{r}_") for r in registers):
                field_note(name, comment, known)
            raise MapError(f"{name}: a commented define that is no register, field or value")
        field = fields[owner]
        if value >> (field["msb"] - field["lsb"] + 1):
            raise MapError(f"{name}: value {value} does not fit the field {field['name']}")
        field["values"].append((value, name, comment))
        used.add(name)
    return sorted(registers.values(), key=lambda r: r["offset"])


def bits(msb, lsb):
    return str(lsb) if msb == lsb else f"{msb}:{lsb}"


def reserved(reg):
    """(msb, lsb) ranges of the bits of no field."""
    taken = set()
    for field in reg["fields"]:
        taken |= set(range(field["lsb"], field["msb"] + 1))
    ranges, start = [], None
    for bit in range(reg["width"] + 1):
        free = bit < reg["width"] and bit not in taken
        if free and start is None:
            start = bit
        elif not free and start is not None:
            ranges.append((bit - 1, start))
            start = None
    return ranges


def table(registers, source="sw/txclk_regs.h"):
    def reset_text(field, width):
        if field["msb"] - field["lsb"] + 1 == width:
            return f"0x{field['reset']:0{width // 4}X}"
        return str(field["reset"])

    lines = [f"Generated by tools/regmap.py from {source}; do not edit by hand.", "",
             "| offset | register | bits | field | access | reset | meaning |",
             "|---|---|---|---|---|---|---|"]
    for reg in registers:
        rows = [(f["lsb"], bits(f["msb"], f["lsb"]), f["name"], f["access"],
                 reset_text(f, reg["width"]), f["meaning"]) for f in reg["fields"]]
        rows += [(lsb, bits(msb, lsb), "-", "R", "0", "reserved") for msb, lsb in reserved(reg)]
        rows.sort()
        for i, (_, b, name, access, reset, meaning) in enumerate(rows):
            head = (f"0x{reg['offset']:02X}", f"{reg['name']}: {reg['meaning']}") if i == 0 \
                else ("", "")
            lines.append(f"| {head[0]} | {head[1]} | {b} | {name} | {access} | {reset} | "
                         f"{meaning} |")
    values = [(reg, f) for reg in registers for f in reg["fields"] if f["values"]]
    if values:
        lines += ["", "| field | value | C name | meaning |", "|---|---|---|---|"]
        for reg, field in values:
            for value, name, meaning in sorted(field["values"]):
                lines.append(f"| {reg['name']}.{field['name']} | {value} | {name} | {meaning} |")
    return "\n".join(lines) + "\n"


def block(text):
    """What stands between the markers in a document's text."""
    if BEGIN not in text or END not in text:
        raise MapError(f"no markers {BEGIN} {END}")
    return text.split(BEGIN, 1)[1].split(END, 1)[0].removeprefix("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=str(HEADER))
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when the datasheet's block differs from the header's map")
    args = parser.parse_args(argv)
    try:
        made = table(parse(Path(args.header).read_text()))
        text = Path(args.datasheet).read_text()
        if args.check:
            if block(text) != made:
                print(f"regmap.py: the register tables of {args.datasheet} differ from "
                      f"{args.header}; run tools/regmap.py", file=sys.stderr)
                return 1
            return 0
        block(text)
        head, rest = text.split(BEGIN, 1)
        Path(args.datasheet).write_text(f"{head}{BEGIN}\n{made}{END}{rest.split(END, 1)[1]}")
    except (MapError, OSError) as error:
        print(f"regmap.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
