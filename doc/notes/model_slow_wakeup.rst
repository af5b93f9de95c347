Model wake-up at the slow corner
================================

The first fit of the model took the tail current as a function of its gate voltage alone. At slow the tail runs in triode and the pair's stack, V_GS of the NMOS plus V_SG of the PMOS, leaves it little headroom until the swing has grown, so the current that the tail can pass at small swing is well below what its gate asks for. The model missed this, and its wake-up time was about 80 % off the transistors' at slow, against the specification's 20 %.

The tail law now has a smooth upper limit set by the stack, which rises with the amplitude envelope (istack and kstack in model/vco.va). The model bench fits it together with the tail law from its block runs. With it the wake-up error at slow is 5.8 % in the clean-clone CI run of ec667cd, made before the coil's feed lines and the tail regulator (`signoff run signoff/vco.toml`, model bench).
