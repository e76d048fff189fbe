# tsc_biquad's LEF abstract from its GDS: every label a port, everything else under obstructions
gds read build/gds/tsc_biquad.gds
load tsc_biquad
select top cell
port makeall

foreach net {phi1 phi2 trim4 trim3 trim2 trim1 trim0} {
    port $net class input
    port $net use signal
}
foreach net {in iref} {
    port $net class input
    port $net use analog
}
foreach net {out vcm} {
    port $net class output
    port $net use analog
}
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

lef write build/lef/tsc_biquad.lef -hide
quit -noprompt
