* One cell for the die decks

.subckt cdac top_p vss
Cunit top_p vss 1e-15
.ends
