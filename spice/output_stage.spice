* output_stage: section 3's output current to the filter's output voltage

.subckt output_stage inp inn outp outn vdd vss

* current to voltage: 8 diode-connected units per side, about 2 kohm per side at tt
xload_pn inp inp vss vss sg13_lv_nmos w=2.4u l=1u ng=8 $ eight of the stage's 0.3u by 1u fingers: twice the full-scale current into half the transimpedance, for 6 dB more dynamic range
xload_pp inp inp vdd vdd sg13_lv_pmos w=19.2u l=1u ng=8 $ eight of the stage's 2.4u fingers, Wp/Wn 8 as in the stage, so the load sits at the stage's own trip point
xload_nn inn inn vss vss sg13_lv_nmos w=2.4u l=1u ng=8 $ the p side's load, mirrored in the layout
xload_np inn inn vdd vdd sg13_lv_pmos w=19.2u l=1u ng=8 $ the p side's load, mirrored in the layout

* k_u = -1 stage into 2 pF per side
xstage_p inp outp vdd vss inverter_stage n=6 $ six units put the pole with 2 pF at 28 MHz at tt on the code-16 rail, near three times the band edge
xstage_n inn outn vdd vss inverter_stage n=6 $ the p side's stage

.ends output_stage
