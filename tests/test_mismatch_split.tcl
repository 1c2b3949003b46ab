# Netlist edits and statistics of the mismatch split and the passive crossing

source [file join $here .. scripts mismatch_split.tcl]
source [file join $here .. scripts passive_crossing.tcl]

set cells [join {
    ".subckt leaf a b vss"
    "XM1 a b vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1"
    "XC1 a vss cap_cmim w=10u l=10u m=1"
    "Cw1 a vss 2f"
    ".ends"
    ".subckt filter_core a b vss"
    "xgm4_s a b vss leaf"
    "xgm2_sa b a vss leaf"
    ".ends filter_core"
} \n]

test split-plain-loses-mismatch {kit devices get mm_ok=0, other lines stay} -body {
    set text [split::cells_without_mismatch $cells]
    list [regexp -line {^XM1 .* mm_ok=0$} $text] [regexp -line {^XC1 .* mm_ok=0$} $text] [regexp -line {^Cw1 .*mm_ok} $text]
} -result {1 1 0}

test split-copy-keeps-mismatch {the _mm copy keeps the devices as they were} -body {
    set text [split::cells_without_mismatch $cells]
    regexp {\.subckt leaf_mm a b vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1\n} $text
} -result 1

test split-block-only {only the matching instance of filter_core uses the copy} -body {
    set text [split::deck_for_block [split::cells_without_mismatch $cells] {^xgm4_s}]
    list [regexp -line {^xgm4_s a b vss leaf_mm$} $text] [regexp -line {^xgm2_sa b a vss leaf$} $text]
} -result {1 1}

test split-sigma-known {sample sigma of 2, 4, 4, 4, 5, 5, 7, 9} -body {
    format %.4f [split::sigma {2 4 4 4 5 5 7 9}]
} -result 2.1381

test split-sigma-order {the order of the values does not matter} -body {
    expr {[split::sigma {9 7 5 5 4 4 4 2}] == [split::sigma {2 4 4 4 5 5 7 9}]}
} -result 1

test split-sigma-too-few {one value has no sigma} -body {
    split::sigma {4.0}
} -returnCodes error -match glob -result {need two values*}

test split-q-missing {a log without q fails} -body {
    split::q_from_log "f0_hz = 1.4e3\ngain = 1.0\n"
} -returnCodes error -match glob -result {no figure q*}

test split-q-garbled {a garbled q fails} -body {
    split::q_from_log "q = nan\n"
} -returnCodes error -match glob -result {no figure q*}

test split-q-read {q is read from its line} -body {
    split::q_from_log "f0_hz = 1.4e3\nq = 4.0103\n"
} -result 4.0103

test crossing-swap {the capacitor section moves to the other extreme} -body {
    crossing::swap_section ".lib /kit/cornerCAP.lib cap_wcs\n.lib /kit/cornerRES.lib res_wcs\n" cornerCAP.lib cap_wcs cap_bcs
} -result ".lib /kit/cornerCAP.lib cap_bcs\n.lib /kit/cornerRES.lib res_wcs\n"

test crossing-missing {a deck without the section fails} -body {
    crossing::swap_section ".lib /kit/cornerRES.lib res_wcs\n" cornerCAP.lib cap_wcs cap_bcs
} -returnCodes error -match glob -result {no section cap_wcs*}
