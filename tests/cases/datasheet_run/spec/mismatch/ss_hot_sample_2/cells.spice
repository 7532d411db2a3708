* The cells of bench mismatch
* word_sense, extracted by Magic
.subckt word_sense ML
.ends
* dummy_sense, extracted by Magic
.subckt dummy_sense ML
.ends
* sl_driver
