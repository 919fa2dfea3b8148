# eng_pair sizes cut off in the middle of a line (hand-written case)
set size(block) eng_pair
set size(l 2
