{#- Transistor-level netlist of the small-form amplifier (the spine).
    Rendered by iftrip/netlist.py in two forms from this one template:
      mode == "sim": ngspice form, kit devices as subcircuit calls (X prefix)
      mode == "cdl": LVS form for the kit's KLayout deck (M and C prefixes)
    Sizes come from design/params.yaml (p). The block holds no ideal element.

    Structure (thesis "Digital-Based Analog Processing in Nanoscale CMOS ICs
    for IoT Applications", chapter 3 section 3.1 and chapter 4 section 4.1):
      feedback network   Cin = nin unit MIMs, Cf = 1 unit MIM, a chain of pres.pairs back-to-back
                         diode-connected PMOS pairs (the pseudo-resistor) across each Cf
      input stage        two Muller C-elements (inputs XP/XN and PD) loaded by C_MUL
      inverters          MUL -> SP/SM (the digital IN+/IN- of the truth table), SP -> SPB, SM -> SMB
      MCswap             inverting C-element of SPB/SMB, current-limited by devices gated by XP/XN,
                         charging the delay MIM CD (PDA), restored by an inverter (PD)
      output sense       per output a low-trip and a high-trip inverter; ACM = NOR of the high-trip
                         outputs (both outputs high), CUB = NAND of the low-trip outputs (low when
                         both outputs are low)
      output stage       per output a three-state majority driver: pull-down network MAJ(a, b, ACM),
                         pull-up network MAJ of the complements with CUB, current-limited by
                         devices gated by XP/XN
-#}
{%- macro nmos(name, d, g, s, w, l) -%}
{%- if mode == "sim" -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sg13_lv_nmos w={{ w }}u l={{ l }}u ng=1 m=1
{%- else -%}
{{ name }} {{ d }} {{ g }} {{ s }} VSS sg13_lv_nmos W={{ w }}u L={{ l }}u
{%- endif -%}
{%- endmacro -%}
{%- macro pmos(name, d, g, s, w, l) -%}
{%- if mode == "sim" -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VDD sg13_lv_pmos w={{ w }}u l={{ l }}u ng=1 m=1
{%- else -%}
{{ name }} {{ d }} {{ g }} {{ s }} VDD sg13_lv_pmos W={{ w }}u L={{ l }}u
{%- endif -%}
{%- endmacro -%}
{%- macro mim(name, top, bot, side, m) -%}
{%- if mode == "sim" -%}
X{{ name }} {{ top }} {{ bot }} cap_cmim w={{ side }}u l={{ side }}u m={{ m }}
{%- else -%}
{{ name }} {{ top }} {{ bot }} cap_cmim w={{ side }}u l={{ side }}u m={{ m }}
{%- endif -%}
{%- endmacro -%}
{%- macro inv(name, a, y, s) -%}
{{ nmos("MN" ~ name, y, a, "VSS", s.wn, s.ln if s.ln is defined else s.l) }}
{{ pmos("MP" ~ name, y, a, "VDD", s.wp, s.lp if s.lp is defined else s.l) }}
{%- endmacro -%}
* {{ p.cell }}: small-form auto-zero-less digital-based amplifier ({{ mode }} form)
* rendered from design/templates/amp.spice.j2 with design/params.yaml
.SUBCKT {{ p.cell }} {{ p.pins | join(" ") }}
* feedback network: top plates on the OTA inputs
{{ mim("CINP", "XP", "INP", p.cunit, p.nin) }}
{{ mim("CINN", "XN", "INN", p.cunit, p.nin) }}
{{ mim("CFP", "XP", "OUTN", p.cunit, 1) }}
{{ mim("CFN", "XN", "OUTP", p.cunit, 1) }}
* pseudo-resistors across Cf: a chain of p.pres.pairs back-to-back pairs of diode-connected
* PMOS, bodies at VDD: X -A0- RM0 -B0- RJ1 -A1- RM1 ... -B(n-1)- OUT (iftrip/prchain.py)
{%- for s, x, o in [("P", "XP", "OUTN"), ("N", "XN", "OUTP")] %}
{%- for k in range(p.pres.pairs) %}
{%- set left = x if k == 0 else "RJ" ~ s ~ k %}
{%- set right = o if k == p.pres.pairs - 1 else "RJ" ~ s ~ (k + 1) %}
{{ pmos("MR" ~ s ~ "A" ~ k, "RM" ~ s ~ k, "RM" ~ s ~ k, left, p.pres.w, p.pres.l) }}
{{ pmos("MR" ~ s ~ "B" ~ k, "RM" ~ s ~ k, "RM" ~ s ~ k, right, p.pres.w, p.pres.l) }}
{%- endfor %}
{%- endfor %}
{% for s, x in [("P", "XP"), ("N", "XN")] -%}
* Muller C-element on {{ x }} and PD
{{ pmos("MP2" ~ s, "NP1" ~ s, "PD", "VDD", p.mul_sw.wp, p.mul_sw.l) }}
{{ pmos("MP1" ~ s, "MUL" ~ s, x, "NP1" ~ s, p.mul_in.wp, p.mul_in.lp) }}
{{ nmos("MN1" ~ s, "MUL" ~ s, x, "NN1" ~ s, p.mul_in.wn, p.mul_in.ln) }}
{{ nmos("MN2" ~ s, "NN1" ~ s, "PD", "VSS", p.mul_sw.wn, p.mul_sw.l) }}
{{ mim("CMUL" ~ s, "MUL" ~ s, "VSS", p.cmul, 1) }}
{% endfor -%}
* inverters: SP = IN+, SM = IN- of the truth table, SPB and SMB their complements
{{ inv("AP", "MULP", "SP", p.inv_mul) }}
{{ inv("AN", "MULN", "SM", p.inv_mul) }}
{{ inv("BP", "SP", "SPB", p.inv_min) }}
{{ inv("BN", "SM", "SMB", p.inv_min) }}
* MCswap: PDA falls when SP = SM = 0 (both MUL high), rises when SP = SM = 1, holds otherwise
{{ pmos("MPCA", "PC0", "XP", "VDD", p.mul_in.wp, p.mul_in.lp) }}
{{ pmos("MPCB", "PC0", "XN", "VDD", p.mul_in.wp, p.mul_in.lp) }}
{{ pmos("MPC1", "PC1", "SPB", "PC0", p.mcswap.wp, p.mcswap.l) }}
{{ pmos("MPC2", "PDA", "SMB", "PC1", p.mcswap.wp, p.mcswap.l) }}
{{ nmos("MNC2", "PDA", "SMB", "NC1", p.mcswap.wn, p.mcswap.l) }}
{{ nmos("MNC1", "NC1", "SPB", "NC0", p.mcswap.wn, p.mcswap.l) }}
{{ nmos("MNCA", "NC0", "XP", "VSS", p.mul_in.wn, p.mul_in.ln) }}
{{ nmos("MNCB", "NC0", "XN", "VSS", p.mul_in.wn, p.mul_in.ln) }}
{{ mim("CD", "PDA", "VSS", p.cd, 1) }}
{{ inv("R", "PDA", "PD", p.inv_pd) }}
* output sense: low-trip and high-trip inverters on each output
{% for o, x in [("P", "OUTP"), ("N", "OUTN")] -%}
{{ inv("SL" ~ o, x, "OL" ~ o ~ "B", p.sense_lo) }}
{{ inv("SH" ~ o, x, "OH" ~ o ~ "B", p.sense_hi) }}
{% endfor -%}
* ACM = NOR(OHPB, OHNB): both outputs above the high trip point
{{ pmos("MPNO1", "NO1", "OHPB", "VDD", p.cm_gate.wp, p.cm_gate.lp) }}
{{ pmos("MPNO2", "ACM", "OHNB", "NO1", p.cm_gate.wp, p.cm_gate.lp) }}
{{ nmos("MNNO1", "ACM", "OHPB", "VSS", p.cm_gate.wn, p.cm_gate.ln) }}
{{ nmos("MNNO2", "ACM", "OHNB", "VSS", p.cm_gate.wn, p.cm_gate.ln) }}
* CUB = NAND(OLPB, OLNB): low when both outputs are below the low trip point
{{ nmos("MNNA1", "NA1", "OLPB", "VSS", p.cm_gate.wn, p.cm_gate.ln) }}
{{ nmos("MNNA2", "CUB", "OLNB", "NA1", p.cm_gate.wn, p.cm_gate.ln) }}
{{ pmos("MPNA1", "CUB", "OLPB", "VDD", p.cm_gate.wp, p.cm_gate.lp) }}
{{ pmos("MPNA2", "CUB", "OLNB", "VDD", p.cm_gate.wp, p.cm_gate.lp) }}
{#- Output drivers. OUT+: pull-down MAJ(SPB, SM, ACM), pull-up MAJ(SP, SMB, both-low) with PMOS
    gates SPB, SM, CUB. OUT-: pull-down MAJ(SP, SMB, ACM), pull-up with PMOS gates SP, SMB, CUB.
    The current devices sit at the output and the switch networks at the rails, so that the
    switches' internal nodes share no charge with the output when they turn on. #}
{% for o, out, a, b in [("P", "OUTP", "SPB", "SM"), ("N", "OUTN", "SP", "SMB")] %}
* three-state majority driver of {{ out }}
{{ nmos("MI" ~ o ~ "NA", out, "XP", "D" ~ o ~ "NS", p.drv_cur.wn, p.drv_cur.ln) }}
{{ nmos("MI" ~ o ~ "NB", out, "XN", "D" ~ o ~ "NS", p.drv_cur.wn, p.drv_cur.ln) }}
{{ pmos("MI" ~ o ~ "PA", out, "XP", "D" ~ o ~ "PS", p.drv_cur.wp, p.drv_cur.lp) }}
{{ pmos("MI" ~ o ~ "PB", out, "XN", "D" ~ o ~ "PS", p.drv_cur.wp, p.drv_cur.lp) }}
{{ nmos("MD" ~ o ~ "N1", "D" ~ o ~ "NS", a, "D" ~ o ~ "X1", p.drv_sw.wn, p.drv_sw.l) }}
{{ nmos("MD" ~ o ~ "N2", "D" ~ o ~ "X1", b, "VSS", p.drv_sw.wn, p.drv_sw.l) }}
{{ nmos("MD" ~ o ~ "N3", "D" ~ o ~ "NS", "ACM", "D" ~ o ~ "X2", p.drv_sw.wn, p.drv_sw.l) }}
{{ nmos("MD" ~ o ~ "N4", "D" ~ o ~ "X2", a, "VSS", p.drv_sw.wn, p.drv_sw.l) }}
{{ nmos("MD" ~ o ~ "N5", "D" ~ o ~ "X2", b, "VSS", p.drv_sw.wn, p.drv_sw.l) }}
{{ pmos("MD" ~ o ~ "P1", "D" ~ o ~ "PS", a, "D" ~ o ~ "Y1", p.drv_sw.wp, p.drv_sw.l) }}
{{ pmos("MD" ~ o ~ "P2", "D" ~ o ~ "Y1", b, "VDD", p.drv_sw.wp, p.drv_sw.l) }}
{{ pmos("MD" ~ o ~ "P3", "D" ~ o ~ "PS", "CUB", "D" ~ o ~ "Y2", p.drv_sw.wp, p.drv_sw.l) }}
{{ pmos("MD" ~ o ~ "P4", "D" ~ o ~ "Y2", a, "VDD", p.drv_sw.wp, p.drv_sw.l) }}
{{ pmos("MD" ~ o ~ "P5", "D" ~ o ~ "Y2", b, "VDD", p.drv_sw.wp, p.drv_sw.l) }}
{%- endfor %}
.ENDS {{ p.cell }}
