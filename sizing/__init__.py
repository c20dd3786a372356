"""Transistor sizing for the leith-rail LDO: genetic optimizer, cost, measurements and deck runner."""
