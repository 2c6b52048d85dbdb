* Cells' and replica's currents, summed at their common-base collectors
let cells = 0
foreach unit 1_1 1_2 1_3 1_4 1_5 1_6 1_7 1_8 1_9 1_10 1_11 1_12 2_1 2_2 2_3 3_1 3_2 4_1
  let cells = cells + @q.xdut.xcore.xcb{$unit}.qnpn13g2[ic]
end
let replica = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let replica = replica + @q.xdut.xreplica.xcb_{$unit}.qnpn13g2[ic]
end
