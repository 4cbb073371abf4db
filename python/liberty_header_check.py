"""Compare the header of a library that nipcharge wrote with the shipped library of its corner.

liberty-parser reads both files. Every library-level attribute of the shipped library but its
comment, date and revision, and every attribute of its operating_conditions and of each template
that both files define, must be in the written library with the same text. The written library
may add templates of its own.
"""

import sys

from liberty_crosscheck import Unreadable, read_library, text

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
# The merged library names its own origin in these.
PROVENANCE = ("comment", "date", "revision")


def read(path):
    # the cells are not compared, so none is parsed into the tree
    return read_library(path, lambda name: False)


def attributes(group):
    """Each attribute of a group as name to the texts of its values, in order."""
    found = {}
    for attribute in group.attributes:
        found.setdefault(attribute.name, []).append(text(attribute.value))
    return found


def same_attributes(where, shipped, written, disagreements, skip=()):
    ours = attributes(written)
    compared = 0
    for name, values in attributes(shipped).items():
        if name in skip:
            continue
        compared += 1
        if name not in ours:
            disagreements.append(f"{where}: {name} is missing, the shipped library has {values[0]!r}")
        elif ours[name] != values:
            disagreements.append(f"{where}: {name} is {ours[name][0]!r}, the shipped library has {values[0]!r}")
    return compared


def groups_by_name(lib, kind):
    return {text(g.args[0]) if g.args else "": g for g in lib.get_groups(kind)}


def compare(shipped, written):
    """The number of attributes compared and the disagreements."""
    disagreements = []
    compared = same_attributes("library", shipped, written, disagreements, PROVENANCE)

    ours = groups_by_name(written, "operating_conditions")
    for name, group in groups_by_name(shipped, "operating_conditions").items():
        if name not in ours:
            disagreements.append(f"operating_conditions ({name}) is missing")
            continue
        compared += same_attributes(f"operating_conditions ({name})", group, ours[name], disagreements)

    for kind in TEMPLATE_GROUPS:
        ours = groups_by_name(written, kind)
        for name, group in groups_by_name(shipped, kind).items():
            if name in ours:
                compared += same_attributes(f"{kind} ({name})", group, ours[name], disagreements)
    return compared, disagreements


def main(argv):
    if len(argv) != 3:
        print("usage: liberty_header_check.py SHIPPED WRITTEN", file=sys.stderr)
        return 1
    try:
        shipped, written = read(argv[1]), read(argv[2])
    except Unreadable as e:
        print(f"header check: {e}", file=sys.stderr)
        return 1
    compared, disagreements = compare(shipped, written)
    if compared == 0:
        print(f"header check: {argv[1]} has no header attribute to compare", file=sys.stderr)
        return 1
    for line in disagreements:
        print(line)
    print(f"header check: {compared} header attributes compared, {len(disagreements)} disagree")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
