* zsplit_models.lib  Model library for the junction hand calculation tests
* Section tt includes the cards; ss sets another corner factor and is not read.

.lib tt
.param corner_factor=1
.param twice=1
.include zsplit_models_cards.spice
.endl tt

.lib ss
.param corner_factor=2
.endl ss
