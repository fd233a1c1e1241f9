# Inner probes on the extracted core

The headroom bench first probed the core through the vga cell, as v(x18.xcore.xota.tail). On
the schematic that resolves, but once vga_core came from its extracted layout every run of the
bench stopped with ngspice's "RHS ... invalid": the flat extracted netlist names the node
xota_tail, and the probe two instance levels down was not mapped onto it.

We now place vga_core, vga_fb and vcm_ref in the bench directly, as stb does, and probe
v(xcore18.xota.tail). That form resolves on both netlists. The comparator is left out of this
bench, since it draws no DC current from the outputs.
