* ladder section with a value that is not a number, so ngspice must reject the deck
.subckt channel txp txn rxp rxn next_txp next_txn next_rxp next_rxn fext_txp fext_txn fext_rxp fext_rxn
L0_0 txp rxp 1.5nn
L0_1 txn rxn 1.5n
C0_0 rxp 0 0.4p
.ends channel
