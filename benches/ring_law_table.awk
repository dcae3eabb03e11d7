# one row a point of the ring_law log, for make ring-law
/^tail_ua = / { if (row != "") print row; row = sprintf("%6s %6s", $3, $6); next }
/^(freq_mhz|dev_pct|swing_v|diode_share|ring_tail_headroom_v|k_ratio) = / && row != "" { row = row sprintf(" %10.4f", $3) }
END { if (row != "") print row }
