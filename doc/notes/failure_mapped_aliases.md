# Standby bench read 13.9 mW

The first standby run at ff_hot read 13.9 mW with READY low and BIAS_EN high: the logic was not idle. ngspice had also reported a singular matrix at the node RUN. Yosys had merged the equal registers behind RUN, DIV_EN and CNT_EN into one flop, so three output ports shared one net, and the SPICE writer gave that net only the last port's name. RUN was left floating in the transistor netlist, the operating point failed, and the logic started from a state that was not the idle one.

The synthesis script then ran insbuf, so every output port had its own buffer, and scripts/netlist_spice.py stops with an error if two ports share a net. The standby bench now runs the routed netlist, in which the flow buffers every port, and the check stays.

All figures in this note come from schematic simulations of this repository's SPICE netlists, or of exploration decks built on them; none comes from a layout or the model.
