* AUCRO top level as its Verilog-A relaxation model (model/aucro.va), for
* the model bench; the model card aucro_va is given by the deck

.subckt aucro vdd vss iref en coarse4 coarse3 coarse2 coarse1 coarse0 fine3 fine2 fine1 fine0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
nmodel vdd vss iref en coarse4 coarse3 coarse2 coarse1 coarse0 fine3 fine2 fine1 fine0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 aucro_va
.ends aucro
