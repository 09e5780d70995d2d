* pump stand-in: ideal steered currents into 5 pF, a preset switch and threshold comparators
.subckt pump_behavioural vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vfast vhigh
+ vlow vhigh_in vlow_in vctl above below params: current=5u
Bsteer vss vctl I={v(enable,vss) > v(vdd,vss) / 2 ? current * (v(up,vss) - v(dn,vss)) / v(vdd,vss) : 0}
Cloop vctl vss {5p*cscale}
Bpreset vfast vctl I={v(preset,vss) > v(vdd,vss) / 2 ? (v(vfast,vss) - v(vctl,vss)) / 1k : 0}
Babove above vss V={v(vdd,vss) * (1 + tanh(200 * (v(vctl,vss) - (v(search,vss) > v(vdd,vss) / 2 ? v(vhigh_in,vss) : v(vhigh,vss))))) / 2}
Bbelow below vss V={v(vdd,vss) * (1 - tanh(200 * (v(vctl,vss) - (v(search,vss) > v(vdd,vss) / 2 ? v(vlow_in,vss) : v(vlow,vss))))) / 2}
.ends pump_behavioural
