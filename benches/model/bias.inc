* Supplies, references and bias of the model's block decks

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
.include ../refsource.inc
xlad vrefp vrefn taph tapl 0 ladder
vpdoff pdoff 0 0
xbias pdoff vdda biasok biasok_d ibs ibm ibch ibcl vdda vddd 0 bias
