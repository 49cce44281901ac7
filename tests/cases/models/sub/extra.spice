* model cards of section one
.lib cards
.model shared_card.1 nmos
+ level=54
.model other_card.1 nmos
+ level=54
.param card_c=3
.endl cards
