* weytrip analog core
* the sequencer is added by the benches, on the digit and select nets

.subckt weytrip vdda vss vinp vinn vrefp vrefn ibias clk dhi dlo amp_a in_a hold dp dn

* bias and clocks
xbias vdda vss ibias vbp vbpc vbnc vbn vtail vtop bias
xclock vdda vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat clkgen

* residue stage
xmdac vdda vss vinp vinn vrefp vrefn vtop sump sumn outp outn p1 p1e p2 p2e amp_a in_a hold dp dn mdac
xota vdda vss sumn sump outp outn vbp vbpc vbnc vbn vrefp vrefn p1 p1b p2 p2b ota

* comparators on the residue
xcmp vdda vss outp outn vrefp vrefn lat p1 p1b vtail dhi dlo cmp_pair

* estimated wire loads between the blocks
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_sump sump vss 5f
cwire_sumn sumn vss 5f
cwire_p1 p1 vss 10f
cwire_p1b p1b vss 10f
cwire_p2 p2 vss 10f
cwire_p2b p2b vss 10f
cwire_lat lat vss 10f
cwire_vtop vtop vss 10f
cwire_vtail vtail vss 10f

.ends
