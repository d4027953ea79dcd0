# ota1 layout

source layout/ota.tcl

# sizes (um) and unit counts, as in cells/ota1.spice
array set size {
    XMN0   {w 4    l 1    m 4}
    XMNB1  {w 4    l 1    m 2}
    XMNB2  {w 4    l 1    m 2}
    XMNTR  {w 3.9  l 1    m 1}
    XMNT   {w 4    l 1    m 16}
    XMNSP  {w 2    l 6    m 8}
    XMNSN  {w 2    l 6    m 8}
    XMNSR  {w 2    l 6    m 1}
    XMNB3  {w 2    l 0.5  m 2}
    XMNCR  {w 2    l 0.5  m 1}
    XMNCP  {w 2    l 0.5  m 8}
    XMNCN  {w 2    l 0.5  m 8}
    XM1    {w 240  l 2    m 1}
    XM2    {w 240  l 2    m 1}
    XMPB1  {w 6    l 3    m 1}
    XMPB3  {w 6    l 3    m 1}
    XMPB4  {w 6    l 3    m 1}
    XMPSP  {w 6    l 3    m 8}
    XMPSN  {w 6    l 3    m 8}
    XMPBC1 {w 3    l 0.5  m 2}
    XMPB2  {w 3    l 0.5  m 2}
    XMPBC3 {w 3    l 0.5  m 2}
    XMPBC4 {w 3    l 0.5  m 2}
    XMPCP  {w 3    l 0.5  m 8}
    XMPCN  {w 3    l 0.5  m 8}
    XMINVN {w 0.42 l 0.15 m 1}
    XMINVP {w 0.84 l 0.15 m 1}
    XRP    {w 0.35 l 80   m 1}
    XRN    {w 0.35 l 80   m 1}
    XCCP   {w 7    l 7    m 1}
    XCCN   {w 7    l 7    m 1}
    XCRP   {w 7    l 7    m 1}
    XCRN   {w 7    l 7    m 1}
    switch_n  {w 0.42 l 0.15 m 1}
    switch_p  {w 0.84 l 0.35 m 1}
    reset_n   {w 1    l 0.15 m 1}
    reset_p   {w 2    l 0.35 m 1}
}

# input pair: fingers in each half of an ABBA quad, quads in a row, rows; poly resistor segments
# Split the pair over two rows of 10 um fingers: a row has a tap strip below it only,
# and every n-diffusion must lie within 15 um of a p-tap (LU.2).
set pair_fingers 2
set pair_quads 3
set pair_rows 2
set resistor_segments 8

# switch and dummy sizes
derive_sizes

# rows, bottom to top: tap kind, then groups of one size (kind, fingers, split of the width);
# a capacitor's bottom-plate landing is on the side given, towards the middle of its row
set sink_half [expr {[param XMNSP m] / 2}]
set rows [list \
    [list p {res XRN} {res XRP}] \
    [list p {mos nlvt {XS1AN XS1CN XS2AN XS2CN XS1BN XS1DN XS2BN XS2DN XSRAN XSRBN XSRCN}} \
         {mos nlvt {XSRDN XSREN}} {mos n XMINVN}] \
    [list p {mos n XMNSR} [list mos n [interleave XMNSP XMNSN $sink_half]]] \
    [list p [list mos n [interleave XMNSN XMNSP $sink_half]]] \
    [list p [list mos n [units XMNB3]] [list mos n [interleave XMNCP XMNCN [param XMNCP m]]] {mos n XMNCR}] \
    [list p {mos n {XMNT XMNT XMN0 XMN0 XMNT XMNT XMNT XMNT XMNB1 XMNB1 XMNT XMNT
                    XMNT XMNT XMNB2 XMNB2 XMNT XMNT XMNT XMNT XMN0 XMN0 XMNT XMNT}} {mos n XMNTR}] \
    [list p {mos nlvt DUMMY} [list mos nlvt [quads XM1 XM2] $pair_split] {mos nlvt DUMMY}] \
    [list p {mos nlvt DUMMY} [list mos nlvt [quads XM2 XM1] $pair_split] {mos nlvt DUMMY}] \
    [list n {mos p XMPB4} [list mos p [concat XMPB1 [interleave XMPSP XMPSN [param XMPSP m]] XMPB3]]] \
    [list n [list mos p [units XMPBC1]] [list mos p [units XMPB2]] \
         [list mos p [interleave XMPCP XMPCN [param XMPCP m]]] [list mos p [units XMPBC3]] [list mos p [units XMPBC4]]] \
    [list n {mos plvt {XS1AP XS1CP XS2AP XS2CP XS1BP XS1DP XS2BP XS2DP XSRAP XSRBP XSRCP}} \
         {mos plvt {XSREP XSRDP}} {mos p XMINVP}] \
    [list - {cap XCRP right} {cap XCCP right} {cap XCCN left} {cap XCRN left}] \
]

# draw and write
draw_ota ota1 $rows
quit -noprompt
