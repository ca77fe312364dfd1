* Leaf blocks of the converter, loaded by the plain decks ahead of the top level. Command decks load
* the netlist that signoff gives them in place of this file, so that no block is defined twice.
.include bias_mirror.spice
.include integrator_amp.spice
.include comparator.spice
.include threshold_ladder.spice
.include steering.spice
.include cap_mux.spice
