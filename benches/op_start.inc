* Every operating point is found by source stepping from all sources at zero,
* with the nodesets of benches/thermal/ holding each HBT's thermal node at
* ambient. Newton from ngspice's junction start puts about 18 mA in every HBT,
* and its thermal node runs away to the self-heating NaN. reset clears these
* options, so this follows every reset.
option noopiter gminsteps=0
if $?trim_klu
  option klu
end
