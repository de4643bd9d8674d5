#!/usr/bin/env bash
# the gate bench's two ends of the output range (7.32 and 7.68 GHz at the oscillator), each the
# deck benches/gate.sp run on one end, side by side; each figure is printed once for each end
source benches/parts.sh
# its decks are off CI's longest path, the loop runs' chain of decks, and yield to it
renice -n 5 $$ > /dev/null

# the band search on the oscillator, coil and /2 alone, once for both ends
gate_corner_search gate_search

# the corner's models and the configured cells in place of the deck's own, one end switched on
part_deck() {
  gate_deck "gate_$1.sp" "$SIGNOFF_HEADER" "$1" "${codes[$1]}"
}

run_parts gate 0 1

# every figure of each end, in the deck's order
for end in 0 1; do
  gate_figures "gate_$end.log"
done
