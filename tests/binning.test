# Finger binning bench tests
source benches/binning.tcl

set cases tests/cases/binning
set nfet {sky130_fd_pr__nfet_01v8 4.0 0.15 4}
set pfet {sky130_fd_pr__pfet_01v8 3.0 0.15 3}

proc read_case {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

proc row {difference} {
    global nfet
    list $nfet ss sat 1.0 1.0 $difference
}

# sample netlists
test binning_parse_pair {
    binning::parse_netlist $cases/samples/sample_pair.spice
} {{sky130_fd_pr__nfet_01v8 4.0 0.15 4} {sky130_fd_pr__pfet_01v8 8.0 0.18 4}}
test binning_parse_default_nf {
    lindex [binning::parse_netlist $cases/samples/sample_repeat.spice] 1
} {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1}
test binning_sizes_distinct {
    binning::sample_sizes $cases/samples
} {{sky130_fd_pr__nfet_01v8 4.0 0.15 4} {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1} {sky130_fd_pr__pfet_01v8 8.0 0.18 4}}
test_error binning_parse_garbled_width {
    binning::parse_netlist $cases/garbled/sample_width.spice
} {*garbled W 'abc'*}
test_error binning_parse_garbled_unit {
    binning::parse_netlist $cases/garbled/sample_unit.spice
} {*garbled W '0.42u'*}
test_error binning_parse_garbled_nodes {
    binning::parse_netlist $cases/garbled/sample_nodes.spice
} {*garbled MOS line*}
test_error binning_parse_no_length {
    binning::parse_netlist $cases/garbled/sample_length.spice
} {*has no L*}
test_error binning_parse_fractional_fingers {
    binning::parse_netlist $cases/garbled/sample_fingers.spice
} {*nf '2.5' is not a whole number*}
test_error binning_sizes_garbled_folder {
    binning::sample_sizes $cases/garbled
} {*binning:*}
test_error binning_sizes_missing_folder {
    binning::sample_sizes $cases/absent
} {*samples folder*not found*}
test_error binning_sizes_no_sample_files {
    binning::sample_sizes $cases/unnamed
} {*no sample_*.spice netlist*}
test_error binning_sizes_no_devices {
    binning::sample_sizes $cases/no_devices
} {*no MOS device*}
test_error binning_parse_missing_file {
    binning::parse_netlist $cases/samples/sample_absent.spice
} {*not found*}

# deck
test binning_deck_separate_fingers {
    set deck [binning::deck ss [list $pfet]]
    llength [regexp -all -inline -line {^xs_1_\w+ .* W=1 L=0.15 nf=1$} $deck]
} 9
test binning_deck_nf_form {
    set deck [binning::deck ss [list $pfet]]
    llength [regexp -all -inline -line {^xn_1_\w+ .* W=3 L=0.15 nf=3$} $deck]
} 3
test binning_deck_pfet_mirrored {
    set deck [binning::deck ss [list $pfet]]
    list [regexp -line {^vg_1_sat g_1_sat 0 -1.8$} $deck] [regexp -line {^vn_1_lin n_1_lin 0 -0.1$} $deck]
} {1 1}
test binning_deck_model_check {
    regexp -line {^unset ng_nomodcheck$} [binning::deck tt [list $nfet]]
}

# differences
test binning_difference {
    format %.6f [binning::difference 102.0 100.0]
} 2.000000
test binning_difference_negative {
    format %.6f [binning::difference -0.97 -1.0]
} -3.000000
test_error binning_difference_zero {
    binning::difference 1e-3 0
} {*zero*}
test_error binning_difference_garbled {
    binning::difference abc 1e-3
} {*not a number*}

# worst picking
test binning_worst_larger_last {
    lindex [binning::worst [list [row 1.5] [row 2.5]]] end
} 2.5
test binning_worst_larger_first {
    lindex [binning::worst [list [row 2.5] [row 1.5]]] end
} 2.5
test binning_worst_negative_last {
    lindex [binning::worst [list [row 2] [row -3]]] end
} -3
test binning_worst_negative_first {
    lindex [binning::worst [list [row -3] [row 2]]] end
} -3
test_error binning_worst_empty {
    binning::worst {}
} {*no result*}

# limit
test binning_within_below {binning::within 1.99} 1
test binning_within_at {binning::within 2.0} 1
test binning_within_past {binning::within 2.01} 0
test binning_within_past_negative {binning::within -2.01} 0
test_error binning_within_garbled {binning::within abc} {*not a number*}

# ngspice output
test binning_rows {
    set rows [binning::rows [read_case run_ok.out] ss [list $nfet]]
    lmap row $rows {format "%s %.4f" [lindex $row 2] [lindex $row end]}
} {{sat 1.5676} {lin 1.2059} {mid 11.3720}}
test_error binning_rows_missing_figure {
    binning::rows [read_case run_missing.out] ss [list $nfet]
} {*i_sep_1_mid missing*}
test_error binning_rows_garbled_figure {
    binning::rows [read_case run_garbled.out] ss [list $nfet]
} {*i_nf_1_lin is not a number*}
test_error binning_rows_model_abort {
    spice::check [read_case run_abort.out] binning_ss
} {*not positive*}
test_error binning_rows_no_model {
    spice::check [read_case run_modelname.out] binning_ss
} {*binning_ss*}

# report
test binning_report {
    set rows [list [row 0.5] [list $nfet ff lin 1.0 1.0 -2.5] [list $pfet sf mid 1.0 1.0 1.0]]
    set path build/test/binning_report.txt
    file mkdir build/test
    binning::write_report $path $rows
    set in [open $path]
    set lines [lrange [split [string trim [read $in]] \n] 1 end]
    close $in
    set lines
} {{nfet_01v8_4_0.15_4 sky130_fd_pr__nfet_01v8 4 0.15 4 2.5000 ff lin} {pfet_01v8_3_0.15_3 sky130_fd_pr__pfet_01v8 3 0.15 3 1.0000 sf mid}}

# extracted cells
set cells $cases/cell
set extracted $cases/extracted
test binning_extracted_nfet {
    set cell [binning::extracted_cell $extracted/nfet_4f.spice $cells]
    list [dict get $cell name] [dict get $cell ports] [lmap finger [dict get $cell fingers] {dict get $finger name}] \
        [lmap dummy [dict get $cell dummies] {dict get $dummy name}] [dict get $cell width] [dict get $cell size]
} {sample_nfet_4f {D G S B} {X0 X1 X3 X4} {X2 X5} 4.0 {sky130_fd_pr__nfet_01v8 4.0 0.15 4}}
test binning_extracted_pfet_drain_dummy {
    set cell [binning::extracted_cell $extracted/pfet_3f.spice $cells]
    list [lmap finger [dict get $cell fingers] {dict get $finger name}] \
        [lmap dummy [dict get $cell dummies] {dict get $dummy name}] [format %g [dict get $cell width]]
} {{X0 X2 X3} {X1 X4} 1.26}
test_error binning_extracted_missing {
    binning::extracted_cell $extracted/absent.spice $cells
} {*netlist*absent.spice not found*}
test_error binning_extracted_garbled {
    binning::extracted_cell $extracted/garbled.spice $cells
} {*garbled MOS line*X4 S G D sky130*}
test_error binning_extracted_no_subckt {
    binning::extracted_cell $extracted/no_subckt.spice $cells
} {*no .subckt*}
test_error binning_extracted_unterminated {
    binning::extracted_cell $extracted/unterminated.spice $cells
} {*sample_nfet_4f*has no .ends*}
test_error binning_extracted_two_tops {
    binning::extracted_cell $extracted/two_tops.spice $cells
} {*2 top cells*}
test_error binning_extracted_hierarchy {
    binning::extracted_cell $extracted/hierarchy.spice $cells
} {*instantiates mosrow_4f*flat*}
test_error binning_extracted_ports {
    binning::extracted_cell $extracted/ports.spice $cells
} {*ports 'D G S', expected D G S B*}
test_error binning_extracted_no_schematic {
    binning::extracted_cell $extracted/unknown.spice $cells
} {*schematic*sample_nfet_9f.spice*not found*}
test_error binning_extracted_two_schematic_devices {
    binning::extracted_cell $extracted/two_devices.spice $cells
} {*holds 2 MOS devices*}
test_error binning_extracted_width_low {
    binning::extracted_cell $extracted/width_low.spice $cells
} {*total W=3.99, schematic W=4}
test_error binning_extracted_width_just_over {
    binning::extracted_cell $extracted/width_high.spice $cells
} {*total W=4.00001, schematic W=4}
test_error binning_extracted_length {
    binning::extracted_cell $extracted/length.spice $cells
} {*finger X1*L=0.18, schematic L=0.15}
test_error binning_extracted_model {
    binning::extracted_cell $extracted/model.spice $cells
} {*finger X0*nfet_01v8_lvt*}

# extracted cell in the deck
test binning_deck_extracted_include {
    set cell [binning::extracted_cell $extracted/nfet_4f.spice $cells]
    regexp -line "^\\.include \"[file normalize $extracted/nfet_4f.spice]\"\$" [binning::deck tt [list $nfet] $cell]
}
test binning_deck_extracted_ports {
    set cell [binning::extracted_cell $extracted/pfet_3f.spice $cells]
    set deck [binning::deck sf {} $cell]
    list [regexp -all -inline -line {^xe_\w+ .*$} $deck] [regexp -all -inline -line {^xn_c_lin .*$} $deck] \
        [regexp -line {^ve_c_lin e_c_lin 0 -0.1$} $deck]
} {{{xe_c_sat g_c_sat e_c_sat 0 0 sample_pfet_3f} {xe_c_lin g_c_lin e_c_lin 0 0 sample_pfet_3f} {xe_c_mid g_c_mid e_c_mid 0 0 sample_pfet_3f}} {{xn_c_lin n_c_lin g_c_lin 0 0 sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=3}} 1}
test binning_deck_without_cell {
    regexp {xe_|\.include} [binning::deck tt [list $nfet]]
} 0

# extracted cell rows
set cell_nfet [binning::extracted_cell $extracted/nfet_4f.spice $cells]
test binning_cell_rows {
    lmap row [binning::cell_rows [read_case run_cell.out] fs $cell_nfet] {
        format "%s %s %.4f" [lindex $row 1] [lindex $row 2] [lindex $row end]
    }
} {{fs sat 3.4298} {fs lin 1.5117} {fs mid 29.6180}}
test_error binning_cell_rows_missing_figure {
    binning::cell_rows [read_case run_cell_missing.out] fs $cell_nfet
} {*i_ext_mid missing*}
test_error binning_cell_rows_garbled_figure {
    binning::cell_rows [read_case run_cell_garbled.out] fs $cell_nfet
} {*i_ext_lin is not a number*}

# worst of sizes and extracted cell
test binning_overall_extracted_larger {
    binning::overall [list [row 1.5]] [list [list $nfet fs mid 1.0 1.0 -2.5]] sample_nfet_4f
} {{extracted sample_nfet_4f} fs mid -2.5}
test binning_overall_sizes_larger {
    binning::overall [list [row -2.5]] [list [list $nfet fs mid 1.0 1.0 1.5]] sample_nfet_4f
} {nfet_01v8_4_0.15_4 ss sat -2.5}
test binning_overall_no_cell {
    binning::overall [list [row 1.5]] {} ""
} {nfet_01v8_4_0.15_4 ss sat 1.5}
test_error binning_overall_no_sizes {
    binning::overall {} [list [row 1.5]] sample_nfet_4f
} {*no result*}

# bench under signoff with a bad netlist
proc bench_signoff {name netlist} {
    set folder [file normalize build/test/$name]
    set code [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$netlist tclsh benches/binning.tcl 2>@1
    } message]
    list $code $message
}
test binning_bench_missing_netlist {
    lassign [bench_signoff binning_missing [file normalize $extracted/absent.spice]] code message
    list $code [string match {*binning: FAILED: *absent.spice not found*} $message]
} {1 1}
test binning_bench_empty_netlist {
    lassign [bench_signoff binning_empty ""] code message
    list $code [string match {*binning: FAILED: *empty*} $message]
} {1 1}
test binning_bench_no_schematic {
    lassign [bench_signoff binning_no_schematic [file normalize $extracted/nfet_4f.spice]] code message
    list $code [string match {*binning: FAILED: *sample_nfet_4f.spice of extracted cell*not found*} $message]
} {1 1}

# one corner of the extracted pfet
test binning_run_extracted_pfet {
    set cell [binning::extracted_cell $extracted/pfet_3f.spice $cells]
    puts "simulating the extracted sample_pfet_3f at tt"
    flush stdout
    lassign [binning::measure build/test/binning_cell tt {} $cell] rows cell_rows
    list [llength $rows] [lmap row $cell_rows {
        expr {[lindex $row 4] < 0 && [binning::within [lindex $row end]]}
    }]
} {0 {1 1 1}}

# bench without a kit
test binning_bench_no_kit {
    set folder [file normalize build/test/binning_no_kit]
    set code [catch {
        exec env PDK_ROOT=[file join $folder absent] SIGNOFF_DIR=$folder tclsh benches/binning.tcl 2>@1
    } message]
    list $code [string match {*binning: FAILED:*kit*not found*} $message]
} {1 1}

# size the kit has no model bin for
test_error binning_run_no_model_bin {
    set size {sky130_fd_pr__nfet_01v8 0.1 0.15 1}
    binning::rows [spice::run build/test/binning_bin binning_tt [binning::deck tt [list $size]]] tt [list $size]
} {*could not find a valid modelname*}
