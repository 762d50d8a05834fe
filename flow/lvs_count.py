"""Mismatches in a KLayout LVS database: unpaired or mismatched circuits, nets, devices, pins and
subcircuits. Usage: python3 flow/lvs_count.py RUN.lvsdb"""
import sys

import klayout.db as db

BAD = (db.NetlistCrossReference.NoMatch, db.NetlistCrossReference.Mismatch)


def mismatches(path):
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    count = 0
    for circuits in xref.each_circuit_pair():
        if circuits.status() in BAD or circuits.first() is None or circuits.second() is None:
            count += 1
        for pairs in (xref.each_net_pair(circuits), xref.each_device_pair(circuits),
                      xref.each_pin_pair(circuits), xref.each_subcircuit_pair(circuits)):
            count += sum(1 for pair in pairs if pair.status() in BAD)
    return count


if __name__ == "__main__":
    print(mismatches(sys.argv[1]))
