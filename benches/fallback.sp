* Where Newton, gmin and source stepping all miss the operating point (the
* HBTs' self-heating stalls from an all-zero start at some box points), the
* deck's optran ramps the supplies over 2 us in a transient and starts from
* its end. gear, because trap stalled in that transient at a crossing corner
* (ff, 70 C, 2.65 V). Only the small-signal decks take it, whose only
* transient that is.
.option method=gear
