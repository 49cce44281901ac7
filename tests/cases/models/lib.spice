* ============================================================================
* lib.spice    made-up model library for the section cutter
* ============================================================================
* Section one keeps kept_fet and what it calls. Its helper, the global
* parameters, and the model card that kept_fet names must stay; the other
* subcircuit and card must go. Section two has no .endl.

.lib one
.param global_a=1
.include "sub/fets.spice"
.lib "sub/extra.spice" cards
.endl one

.lib two
.param global_b=2
