# Wire loads of the undrawn blocks (R16)

The blocks that stay schematic in sign-off (sense, comparator) carry an estimate
of their wiring as capacitors CW_NET to vss in their schematics, by one rule:

- 1 fF for each device terminal (gate, drain, source, resistor or capacitor
  end) on the net: about 10 um of Metal1 to Metal3 at 0.1 fF/um each;
- plus 10 fF on a net that is a port of the block, for its route of about
  100 um to the next block;
- none on the supply nets (vcc, vdd, vss), whose capacitance only steadies them.

The rule is an estimate for blocks of a few tens of devices, not an
extraction. A block that is drawn loses its CW_ capacitors and is simulated
from its extracted netlist instead (the core: gain cells, replica, DAC and its
reference). The lines' tap feeds outside the core are in the lines' views.
