* ratstrobe analog top, included by the loop decks
.subckt dll vdd vss clk sel reset bias_enable pump_enable preset search band1 band0 trim3 trim2 trim1 trim0
+ strobe clk4 early above below
Xbias vdd vss bias_enable nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Xdivider vdd vss clk clk4 divider
Xselector vdd vss clk sel strobe ref fbk clkd early selector
Xpfd vdd vss ref fbk clkd reset up upb dn dnb pfd
Xpump vdd vss up upb dn dnb pump_enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vfast vhigh vlow
+ vhigh_in vlow_in vctl above below pump
Xvcdl vdd vss clk vctl nbias band1 band0 line vcdl
Xbuffer vdd vss line strobe buffer

* wire loads
Cnbias nbias vss {cwire}
Cpbias pbias vss {cwire}
Cvfast vfast vss {cwire}
Cvhigh vhigh vss {cwire}
Cvlow vlow vss {cwire}
Cvhigh_in vhigh_in vss {cwire}
Cvlow_in vlow_in vss {cwire}
Cref ref vss {cwire}
Cfbk fbk vss {cwire}
Cclkd clkd vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cvctl vctl vss {cwire}
Cline line vss {cwire}
.ends dll
