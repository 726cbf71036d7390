* Estimated wire load
* A pi section of kit parasitic devices. It stands in for a route between two
* blocks until the block is drawn and extracted.
.subckt wire a b r=0.3 c=4f
xrwire a b Rparasitic r={r}
xcwire_a a 0 cparasitic c={c/2}
xcwire_b b 0 cparasitic c={c/2}
.ends wire
