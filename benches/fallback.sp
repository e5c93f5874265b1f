* Where Newton, gmin and source stepping all miss the operating point (the
* HBTs' self-heating stalls from an all-zero start at some box points), the
* deck's optran ramps the supplies over 2 us in a transient with steps of at
* most 2 ns and starts from its end. gear, because trap stalled in that
* transient at a crossing corner (ff, 70 C, 2.65 V), and reltol = 1e-4,
* because with the mode control the default stopped on "timestep too small"
* at three points of the box, as did 10 ns steps with a planted fault. Only
* the small-signal decks take it, whose only transient that is.
.option method=gear reltol=1e-4
