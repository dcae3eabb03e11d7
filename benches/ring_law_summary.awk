# one row a tail current from the rows of ring_law_table.awk, k = I_TAIL / (f V_SW)
function ratio(top, bottom) { return (top == "" || bottom == "" || bottom == 0) ? "-" : sprintf("%.4f", top / bottom) }

BEGIN {
  format = "%7s %8s %8s %8s %8s %9s %14s %9s %9s %14s\n"
  printf format, "tail_ua", "f27_mhz", "f125/f27", "f-40/f27", "k125/k27", "swing27_v", "swing_v", "share_min", "share_max", "headroom_min_v"
}

{
  tail = $1; temp = $2
  if (!(tail in seen)) { seen[tail] = 1; order[++tails] = tail }
  freq[tail, temp] = $3; swing[tail, temp] = $5
  share = $6 + 0; level = $5 + 0; room = $7 + 0
  if (!(tail in counted)) {
    counted[tail] = 1
    share_min[tail] = share; share_max[tail] = share
    swing_min[tail] = level; swing_max[tail] = level
    headroom_min[tail] = room
  }
  if (share < share_min[tail]) share_min[tail] = share
  if (share > share_max[tail]) share_max[tail] = share
  if (level < swing_min[tail]) swing_min[tail] = level
  if (level > swing_max[tail]) swing_max[tail] = level
  if (room < headroom_min[tail]) headroom_min[tail] = room
}

END {
  for (i = 1; i <= tails; i++) {
    tail = order[i]
    hot = ((tail, 125) in freq) ? freq[tail, 125] * swing[tail, 125] : ""
    room = ((tail, 27) in freq) ? freq[tail, 27] * swing[tail, 27] : ""
    printf format, tail, freq[tail, 27],
      ratio(freq[tail, 125], freq[tail, 27]), ratio(freq[tail, -40], freq[tail, 27]), ratio(room, hot),
      swing[tail, 27], swing_min[tail] ".." swing_max[tail], share_min[tail], share_max[tail], headroom_min[tail]
  }
}
