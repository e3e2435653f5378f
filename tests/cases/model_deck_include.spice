* ------------------------------------------------------------------------------
* model_deck_include.spice  Included file of the deck assembly test
* ------------------------------------------------------------------------------
rincluded a b 1k
