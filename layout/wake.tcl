# wake layout

source layout/logic.tcl

# rows of each cell, leaves first, then the nets that decks probe
draw_logic wake cells/wake.spice {
    wake_dff {
        {p XCIN XT1N XM1N XM2N XF1N XT2N XT3N XS1N XS2N XF2N XT4N}
        {n XCIP XT1P XM1P XM2P XF1P XT2P XT3P XS1P XS2P XF2P XT4P}
    }
    wake {
        {- XB0 XB1 XB2 XB3 XB4}
        {- XS1 XS2 XBR XCP}
        {p XSYN XRN1 XRN2 XRIN XRBN XRCN XRDN XCSN1 XCSN2 XCCN1 XCCN2 XSN1 XSN2 XSN3 XSI1N XSI2N}
        {n XSYP XRP1 XRP2 XRIP XRBP XRCP XRDP XCSP1 XCSP2 XCCP1 XCCP2 XSP1 XSP2 XSP3 XSI1P XSI2P {XR0 XR1 XR2 XR3 XR4}}
    }
} {POR}
quit -noprompt
