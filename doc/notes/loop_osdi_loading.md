# Loading the DCO model in ngspice 45

The stand-in DCO (model/dco.va, compiled by OpenVAF into build/model/dco.osdi) must be loaded before ngspice reads the netlist, because the N instance needs its device type at parse time. Three ways were tried on ngspice 45.

| Form | Result |
|---|---|
| `pre_osdi PATH` in a `.control` block | works, wherever the block sits in the deck |
| `osdi PATH` in a `.control` block | the N line is read first and the netlist is rejected as incomplete |
| `.osdi PATH` as a netlist line | unimplemented dot command |

A deck that holds a `.control` block no longer runs its `.tran` line in batch mode, so the loop decks end with a block that loads the model, runs and writes NAME.raw.

The model keeps its excess phase on an internal node charged through `ddt`. At the operating point that node has no DC path, and `analysis("static")` is not seen as true there, so the operating point failed with a singular matrix at the phase node. The model now holds the node at zero through a conductance that is present only while `$abstime` is zero. A test deck with a 1 GHz excess frequency then integrated exactly 100 cycles in 100 ns.
