* ==============================================================================
* klokvier.spice   Klokvier top level with estimated wire loads
* ==============================================================================
*
* The wire loads are estimates of the runs between the blocks (met2 and met3 at
* about 0.2 fF/um). The drawn ring core holds its own wiring, so only the runs
* outside it are here, and a drawn cell's LVS never sees them.

.subckt klokvier vdd vss inp inn test trim5 trim4 trim3 trim2 trim1 trim0 clk_out

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xref    vdd vss vbp bias_ref
xdac    vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5 vtail trim_dac
xinj    vdd vss vtail inp inn test g0 g1 g2 g3 inject_bias
xring   vdd vss vtail g0 g1 g2 g3 op0 on0 op1 on1 op2 on2 op3 on3 ring_core
xbuf    vdd vss op0 on0 op1 on1 op2 on2 op3 on3 clk_out out_buffer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* bias lines, about 50 um each
cw_vbp    vbp    vss  20f
cw_vtail  vtail  vss  15f

* input pins to the coupling capacitors, about 50 um
cw_inp    inp    vss  10f
cw_inn    inn    vss  10f

* injector gates from inject_bias to the core's edge, about 25 um each
cw_g0     g0     vss  5f
cw_g1     g1     vss  5f
cw_g2     g2     vss  5f
cw_g3     g3     vss  5f

* ring taps from the core's edge to the output buffer, about 15 um each
cw_op0    op0    vss  3f
cw_on0    on0    vss  3f
cw_op1    op1    vss  3f
cw_on1    on1    vss  3f
cw_op2    op2    vss  3f
cw_on2    on2    vss  3f
cw_op3    op3    vss  3f
cw_on3    on3    vss  3f

.ends klokvier
