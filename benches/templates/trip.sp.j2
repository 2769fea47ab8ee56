* {{ title }}
* trip point of the Muller C-element's input pair (input tied to output), and its current:
* sets the bench's initial state and its window lengths. Rendered by iftrip/bench.py.
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
XN A A 0 0 sg13_lv_nmos w={{ wn }}u l={{ ln }}u ng=1 m=1
XP A A VDD VDD sg13_lv_pmos w={{ wp }}u l={{ lp }}u ng=1 m=1
.control
op
echo "trip: v=$&v(a) ids=$&@n.xn.nsg13_lv_nmos[ids]"
.endc
.end
