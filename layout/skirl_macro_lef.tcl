gds readonly true
gds read skirl_macro.gds
load skirl_macro
select top cell

# ports for the macro's pins only, not for the core's probe labels
# direction and use as the pin table of the README gives them
foreach {name class use} {
    sp inout analog
    sn inout analog
    dp inout analog
    dn inout analog
    outp output analog
    outn output analog
    iref input analog
    trim3 input signal
    trim2 input signal
    trim1 input signal
    trim0 input signal
    pwrdn input signal
    lowgain input signal
    vdd inout power
    vss inout ground
} {
    findlabel $name
    port make
    port class $class
    port use $use
}
lef write skirl_macro.lef -hide
quit -noprompt
