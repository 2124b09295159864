Finbrak late-supply bench: VPP arrives after the sequencer leaves reset, and the sequencer reads all 16 words
.include sequenced_read.inc
.end
