"""Layout primitives on klayout.db for IHP SG13G2: layers, the kit's PCells, wires, vias and rings.

These modules know no block; a block's layout.py draws its cells from them.
"""
