* FAGLO bench supplies and pixel loads

* Supplies and midscale through their source impedance
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VVDDL vddl_source 0 {vddl}
RVDDL vddl_source vddl 1
VVMID vmid_source 0 1.5
RVMID vmid_source vmid 100

* Bias current with a finite output impedance
IBIAS vdd ibias 10u
RBIAS vdd ibias 100meg

* Photodiode junctions and column lines
CPDS pd_sig 0 60f
CPDR pd_ref 0 60f
XCOLS col_sig 0 cparasitic c=350f
XCOLR col_ref 0 cparasitic c=350f

* Row select held on through its driver
RSEL sel_n 0 1k
