* {{ title }}
* trip points, input tied to output: the Muller C-element's input pair (and its current), and
* the high-trip output sense inverter. They set the bench's initial state and its window
* lengths. Rendered by iftrip/bench.py.
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
XN A A 0 0 sg13_lv_nmos w={{ wn }}u l={{ ln }}u ng=1 m=1
XP A A VDD VDD sg13_lv_pmos w={{ wp }}u l={{ lp }}u ng=1 m=1
XNH B B 0 0 sg13_lv_nmos w={{ hi.wn }}u l={{ hi.ln }}u ng=1 m=1
XPH B B VDD VDD sg13_lv_pmos w={{ hi.wp }}u l={{ hi.lp }}u ng=1 m=1
.control
op
echo "trip: v=$&v(a) ids=$&@n.xn.nsg13_lv_nmos[ids]"
echo "trip_hi: v=$&v(b) ids=$&@n.xnh.nsg13_lv_nmos[ids]"
.endc
.end
