# SG13G2 layout rules the primitives draw to (um; the kit's rule name beside each value).
# Magic makes the cuts of a painted contact or via area itself (squares-grid in its cifoutput).
namespace eval pl {
    variable rule [dict create \
        m1_w 0.16 m1_s 0.18 m1_s_wide 0.22 \
        mx_w 0.20 mx_s 0.21 mx_s_wide 0.24 \
        cont 0.16 cont_s 0.18 cont_activ_enc 0.07 \
        via 0.19 via_s 0.22 via_enc_end 0.05 via_border 0.005 \
        psd_activ_enc 0.03 activ_w 0.15 ]
    ;# m1_w M1.a; m1_s M1.b; m1_s_wide M1.e (either wire over 0.3 wide)
    ;# mx_w Mn.a; mx_s Mn.b; mx_s_wide Mn.e (either wire over 0.39 wide)
    ;# cont Cnt.a; cont_s Cnt.b; cont_activ_enc Cnt.c
    ;# via V1.a/Vn.a; via_s V1.b/Vn.b; via_enc_end V1.c1/Vn.c1 (metal below, two opposite sides)
    ;#   and M1.c1/Mn.c1 style end rules; the all-round enclosures V1.c 0.01, Vn.c/Mn.c 0.005 are
    ;#   met by drawing via_enc_end on every side
    ;# via_border: no kit rule but Magic's GDS output of Via1..Via4 (ihp-sg13g2-cifout.tech,
    ;#   squares-grid 5 190 220): a cut goes only where it fits 5 nm inside the painted via area,
    ;#   so one cut needs an area of via + 2 via_border
    ;# psd_activ_enc pSD.c1; activ_w Act.a
}

proc pl::r {key} {
    variable rule
    return [dict get $rule $key]
}
