Finbrak read bench: all 16 words read with the sequencer timing from the pins
.include read.inc
.end
