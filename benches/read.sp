Finbrak read bench: the sequencer reads all 16 words of a patterned array
.include read.inc
.end
