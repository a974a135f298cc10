* SKOV-HARVEST macro
.subckt skov_harvest RF STORE VLOAD T0 T1 T2 T3 VSS

* rectifier
Xrect RF STORE VSS rect_core

* wake-up path
Xref STORE VSS VREF NBIAS READY wake_ref
Xdiv STORE VSS TAP T0 T1 T2 T3 HYSTB wake_div
Xcmp STORE VSS TAP VREF NBIAS READY OUT HYSTB wake_cmp
Xsw STORE VSS OUT VLOAD load_switch

* estimated wire loads between blocks
XCW1 TAP VSS cparasitic c=8f      $ divider to comparator, about 40 um of Metal2
XCW2 VREF VSS cparasitic c=8f     $ reference to comparator
XCW3 NBIAS VSS cparasitic c=5f
XCW4 READY VSS cparasitic c=5f
XCW5 OUT VSS cparasitic c=10f     $ comparator to load switch, about 60 um
XCW6 HYSTB VSS cparasitic c=8f    $ comparator back to the divider
XCW7 VLOAD VSS cparasitic c=50f   $ wide rail to the core's pin
.ends skov_harvest
