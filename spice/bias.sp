* bias: the lane's bias block, one bias_core and six bias_out8 (48 cascoded 100 uA PMOS outputs).
* Ports: iref ib0 ... ib47 vtt vcc vdd vss
*   iref: the reference current, 100 uA flowing INTO this pin (from the bench or the pad), into
*         bias_core's diode-connected NMOS.
*   ibk:  100 uA flowing out of the pin into a block's ib / iref_in pin (a diode-connected NMOS at
*         0.4-0.75 V); ib0..ib7 from bias_out8 XO0, ib8..ib15 from XO1, ... ib40..ib47 from XO5.
*   vtt:  termination centre tap, 0.8 vcc (2.0 V at vcc 2.5 V) from a decoupled rppd divider.
* Leaf cells: bias_core, bias_out8 (xschem, cells/).
.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47 vtt vcc vdd vss
XCORE iref vbp vbpc vtt vcc vdd vss bias_core
XO0 vbp vbpc ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd bias_out8
XO1 vbp vbpc ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vdd bias_out8
XO2 vbp vbpc ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 vdd bias_out8
XO3 vbp vbpc ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 vdd bias_out8
XO4 vbp vbpc ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 vdd bias_out8
XO5 vbp vbpc ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47 vdd bias_out8
.ends bias
