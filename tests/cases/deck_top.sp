* Deck of the deck assembly test
.include tests/cases/deck_part.spice
.include spice/integrator1.spice
vtop a 0 1
.end
