# clkgen layout

source layout/logic.tcl

# rows of each cell, leaves first, then the nets that decks probe
draw_logic clkgen cells/clkgen.spice {
    clkgen_ph {
        {p XNN1 XNN2 XNN3 XD1N XD2N XD3N XD4N XEAN XETN XEDN XEBN XLAN XLTN XLDN XLBN XCAN XCDN}
        {n XNP1 XNP2 XNP3 XD1P XD2P XD3P XD4P XEAP XETP XEDP XEBP XLAP XLTP XLDP XLBP XCAP XCDP}
    }
    clkgen {
        {p XPIN XKN1 XKN2 XKN3}
        {n XPIP XKP1 XKP2 XKP3}
        {- X1 X2}
    }
} {}
quit -noprompt
