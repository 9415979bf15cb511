* inductor2 spiral model of yucsize, written by python -m yucsize.inductor (yucsize/inductor.py).
* Edit the generator, not this file.
*
* This is the project's own model, not the kit's. The kit's inductor2 PCell
* gives no model for ngspice. Every element follows from the PCell geometry
* (w, s, d in metres and nr_r, as the kit's inductor2 symbol passes them):
*
* - The series resistance counts the drawn path of the PCell: the TopMetal2
*   turns, and for nr_r of 2 or more the TopMetal1 leads and crossing bridges
*   and the TopVia2 arrays, with the sheet and via resistances of the kit's
*   typical ITF stack (libs.tech/parasitics/itf, CONDUCTOR TopMetal2 and
*   TopMetal1 RPSQ, VIA TopVia2 RPV). Its DC part scales with
*   topmetal_rsh_factor x (1 + 3800 ppm/K (T - 27 C)), the TopMetal2
*   temperature coefficient of the kit's process specification (Section
*   2.13), and its skin part with the square root of that factor, written
*   as a tc1 and tc2 pair (its series to second order), because ngspice makes
*   an element whose value reads the temperature a B source without noise. The skin
*   part is a parallel R-L section per metal, fitted at 3.1 and 5 GHz to a
*   strip whose current flows within one skin depth of both broad faces.
* - The inductance is the modified Wheeler expression for an octagonal spiral
*   plus the partial inductances of the lead pair. The skin sections hold it
*   at that value at 4 GHz.
* - Cs, between LA and LB, is the TopMetal1 to TopMetal2 overlap of the
*   crossings and the leads, three w x w overlaps per crossing.
* - Cox is the capacitance of the winding and the leads to the substrate,
*   area and fringe (Sakurai and Tamaru), over the ITF oxide stack. It is
*   split equally between LA and LB onto one substrate node, which reaches SUB
*   through Rsub || Csub, the spreading resistance and capacitance of a disc
*   of the winding's outer area on the substrate (RSBLK, process
*   specification Section 2.13).
*
* Cox carries a fringe term because an area-only oxide model gives about a
* third of what klayout-pex extracts from a spiral's metal.
*
* The instance of a schematic passes w, s, d and nr_r alone and gets the
* whole model. oxide=0 leaves the series branch and Cs alone, with no oxide
* capacitance and no substrate branch, for netlists extracted by python -m
* yucsize.extract. That step extracts each spiral's metal with klayout-pex
* on a copy of the layout without the IND marker, because the kit's LVS deck
* takes the metal under the marker as part of the device, and sign-off wants
* at least half of the capacitance that Magic finds, which counts the spiral
* as wiring. The body's capacitance to the substrate is split equally between
* LA and LB onto the spiral's own substrate node, with Rsub || Csub of this
* model written beside it as plain elements, so each spiral's capacitance is
* counted once. The model reads the global parameter topmetal_rsh_factor and
* the temperature of the run.

.subckt inductor2 LA LB SUB w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 oxide=1
.param wu={w*1e6} su={s*1e6} du={d*1e6}
.param x_cross={(floor(((((wu/1.4142135623730951)+(su/2))/0.005)+0.001))*0.005)}
.param x_via={((x_cross+(floor((((su*0.4143)/0.005)+0.001))*0.005))+0.02)}
.param outer={((du+((2*(nr_r-1))*((su+wu)+0.01)))+(2*wu))}
.param turn_sum={(3.313708498984761*((nr_r*(du+wu))+((nr_r*(nr_r-1))*((su+wu)+0.01))))}
.param inner_gap={((nr_r>=3) ? (2*((x_via+su)+wu)) : su)}
.param lead={(((nr_r*wu)+((nr_r-1)*su))+31.0)}
.param bridge={((2*(x_via+wu))+(0.41421356237309515*(wu+su)))}
.param length2={(((turn_sum-inner_gap)-((nr_r-1)*((2*x_via)-(0.41421356237309515*(wu+su)))))+((nr_r>=2) ? 0 : (2*(lead-wu))))}
.param length1={((nr_r>=2) ? ((2*lead)+((nr_r-1)*bridge)) : 0)}
.param vias={pow(floor(((wu+0.06)/1.96)),2)}
.param arrays={((nr_r>=2) ? (2*nr_r) : 0)}
.param rdc2={((0.011*length2)/wu)}
.param rdc1={((0.018*length1)/wu)}
.param rdc_via={((nr_r>=2) ? ((arrays*1.1)/vias) : 0)}
.param rskin2={(0.857363722234943*rdc2)}
.param lskin2={(5.5365786561221847e-11*rdc2)}
.param rskin1={(0.5111967140430881*rdc1)}
.param lskin1={(3.391039892374314e-11*rdc1)}
.param d_avg={((outer+du)/2)}
.param fill={((outer-du)/(outer+du))}
.param l_winding={(((((2.8274333882308137e-06*nr_r)*nr_r)*d_avg)*1e-06)/(1+(3.55*fill)))}
.param lead_length={(lead-(wu/2))}
.param spacing={((nr_r>=3) ? (2*((x_via+(1.5*wu))+su)) : (wu+su))}
.param self_lead={(((2.0000000000000002e-07*lead_length)*1e-06)*((ln(((2*lead_length)/(wu+((nr_r>=2) ? 2.0 : 3.0))))+0.5)+((0.2235*(wu+((nr_r>=2) ? 2.0 : 3.0)))/lead_length)))}
.param mutual_lead={(((2.0000000000000002e-07*lead_length)*1e-06)*((ln(((lead_length/spacing)+sqrt((1+((lead_length/spacing)*(lead_length/spacing))))))-sqrt((1+(1/((lead_length/spacing)*(lead_length/spacing))))))+(1/(lead_length/spacing))))}
.param l_total={(l_winding+(2*(self_lead-mutual_lead)))}
.param l_main={((l_total-(lskin2/3.634101231023903))-(lskin1/3.779517482938956))}
.param cs={((((3*(nr_r-1))*wu)*wu)*1.2965060725885715e-17)}
.param width={((nr_r*wu)+((nr_r-1)*su))}
.param perimeter={(3.313708498984761*(du+width))}
.param cox={(((3.6983546960839525e-17*(((1.15*width)/11.63)+2.0726227135980326))*perimeter)+((nr_r>=2) ? (((3.7477915469730474e-17*(((1.15*wu)/6.83)+2.131794287758328))*2)*lead) : (((3.6983546960839525e-17*(((1.15*wu)/11.63)+2.0726227135980326))*2)*(lead-wu))))}
.param radius={((outer*0.5135139178148191)*1e-06)}
.param rsub={(0.5/(4*radius))}
.param csub={(((4*radius)*8.8541878128e-12)*11.9)}
Rdc LA n1 r={(rdc2+rdc1+rdc_via)*topmetal_rsh_factor} tc1=0.0038
Lmain n1 n2 {l_main}
Rskin2 n2 n3 r={rskin2*sqrt(topmetal_rsh_factor)} tc1=0.0019 tc2=-1.805e-06
Lskin2 n2 n3 {lskin2*sqrt(topmetal_rsh_factor)} tc1=0.0019 tc2=-1.805e-06
Rskin1 n3 LB r={max(rskin1,1e-9)*sqrt(topmetal_rsh_factor)} tc1=0.0019 tc2=-1.805e-06
Lskin1 n3 LB {max(lskin1,1e-21)*sqrt(topmetal_rsh_factor)} tc1=0.0019 tc2=-1.805e-06
Cs LA LB {max(cs,1e-21)}
Coxa LA nsub {max(oxide*cox/2,1e-21)}
Coxb LB nsub {max(oxide*cox/2,1e-21)}
Rsub nsub SUB r={rsub}
Csub nsub SUB {csub}
.ends inductor2
