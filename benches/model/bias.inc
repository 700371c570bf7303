* Supplies, references and bias of the model's block decks

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm0 0 1.5
rvcm vcm0 vcm 50
vvrefp vrefp0 0 2.0
rvrefp vrefp0 vrefp 50
vvrefn vrefn0 0 1.0
rvrefn vrefn0 vrefn 50
xlad vrefp vrefn taph tapl 0 ladder
vpdoff pdoff 0 0
xbias pdoff vdda biasok biasok_d ibs ibm ibch ibcl vdda vddd 0 bias
