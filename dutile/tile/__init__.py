"""The finished tile (issue 8): the DAC array (with its decoder) and the LC balun side by side,
routed, filled to the kit's density rules and signed off as one block.

layout.py  floorplan, routing and pins (klayout.db)
fill.py    our own density fill (klayout.db), rule values read from the kit deck's JSON
lvs.py     the tile's LVS netlist, from the array's and the balun's LVS views
flow.py    build stage "tile": GDS, fill, kit DRC with density, kit LVS, Magic LEF, OpenROAD read
"""
