* Nominal res_xhigh_po factor for LVS and extraction, which read no corner. Every simulation sets
* xhigh_tc from its corner after this file, and the later .param wins.
.param xhigh_tc=1
