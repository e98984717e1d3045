* rx_sampler: summer, regeneration pair and SR latch

* Wire load multiplier for the sampler's own nets (2 doubles them alone).
* ngspice keeps the last .param of a name, so a run sets it after this file.
.param sampler_wire=1

* The local cwire carries the multiplier to the leaves' own wire loads too.
.subckt rx_sampler in ref cal ck ckb dp dn tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3
+ trim4 trim5 q qb vdd vss params: cwire={cwire*sampler_wire}
Xsummer in ref cal ck ckb dp dn tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5
+ op on vdd vss rx_summer
Xregen op on ck sp sn vdd vss rx_regen
Xlatch sp sn q qb vdd vss rx_srlatch

* wire load on the nets of this level
Cop op vss {cwire}
Con on vss {cwire}
Csp sp vss {cwire}
Csn sn vss {cwire}
.ends rx_sampler
