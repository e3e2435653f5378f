model deck assembly case
* ------------------------------------------------------------------------------
* model_deck.spice  Deck for the model's deck assembly test
* ------------------------------------------------------------------------------
.include tests/cases/model_deck_include.spice
.include spice/sar_comparator.spice
.param tolerance = 1e-4
* library at $ROOT/build/logic
vsource a 0 1
.end
