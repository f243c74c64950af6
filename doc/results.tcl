# tclsh doc/results.tcl RUN > doc/results.rst
# RUN is the folder of a finished signoff run of signoff/sweptcharge.toml
# (build/signoff/sweptcharge), read from spec/values.csv and the command
# benches' logs.
package require Tcl 8.6
package require csv

set corners {tt ss_cold ss_hot ff_hot}

# rows shown: name, parameter, limit, view, statistic over the values of one corner
set rows {
    gain                  {Charge gain at 1.63 ke- (mV/ke-)}                    {40 min}   {extracted core} last
    rise                  {Rise time 10-90% at 1.63 ke- (ns)}                   {30 max}   {extracted core} last
    feedback              {Effective feedback capacitance (fF)}                 {4 max}    {extracted core} last
    noise                 {Equivalent noise charge, .noise estimate (e- rms)}   {90 max}   {extracted core} last
    walk                  {Time walk, 800 e- to 8 ke- (ns)}                     {15 max}   {extracted core, schematic discriminator} last
    recovery              {Return to 5% after 1.63 ke- (ns)}                    {1000 max} {extracted core} last
    phase_margin          {Phase margin (deg)}                                  {50 min}   {extracted core} last
    supply                {Supply current, IBIAS included (uA)}                 {40 max}   {extracted core, schematic discriminator} last
    count_mip             {Hits of 16 x 800 e-}                                 {16}       {extracted core, schematic discriminator} last
    count_ref             {Hits of 16 x 1.63 ke-}                               {16}       {extracted core, schematic discriminator} last
    false_hits            {False hits}                                          {0}        {extracted core, schematic discriminator} last
    leak_count_mip        {Hits of 16 x 800 e- at 1.5 nA}                       {16}       {extracted core, schematic discriminator} last
    leak_count_ref        {Hits of 16 x 1.63 ke- at 1.5 nA}                     {16}       {extracted core, schematic discriminator} last
    leak_false_hits       {False hits at 1.5 nA}                                {0}        {extracted core, schematic discriminator} last
    count_mip_noise       {Hits of 16 x 800 e- with noise}                      {16}       {extracted core, schematic discriminator} last
    count_ref_noise       {Hits of 16 x 1.63 ke- with noise}                    {16}       {extracted core, schematic discriminator} last
    false_hits_noise      {False hits with noise}                               {0}        {extracted core, schematic discriminator} last
    noise_match_rms       {Transient noise against .noise, rms (%)}             {10 max}   {extracted core} last
    noise_match_low       {Transient noise against .noise, 50 kHz to 1 MHz (%)} {10 max}   {extracted core} last
    noise_match_high      {Transient noise against .noise, 1 to 100 MHz (%)}    {10 max}   {extracted core} last
    noise_match_f0        {Transient noise against .noise, rms frequency (%)}   {10 max}   {extracted core} last
    startup_count         {Hits of 16 x 1.63 ke- from 10 us after power-up}     {16}       {extracted core, schematic discriminator} last
    startup_false         {False hits after power-up}                           {0}        {extracted core, schematic discriminator} last
    test_charge           {Test mode, count of 64 x 1.63 ke-}                   {64}       {extracted core, schematic discriminator, sequencer RTL} last
    test_zero             {Test mode, count of 64 x zero charge}                {0}        {extracted core, schematic discriminator, sequencer RTL} last
    test_hit_edges_charge {Test mode, HIT edges at the pin, 1.63 ke- burst}     {64}       {extracted core, schematic discriminator, sequencer RTL} last
    test_hit_edges_zero   {Test mode, HIT edges at the pin, zero-charge burst}  {0}        {extracted core, schematic discriminator, sequencer RTL} last
    test_hit_low_at_start {Test mode, bursts that start with HIT high}          {0}        {extracted core, schematic discriminator, sequencer RTL} last
    inject_rise           {Hits of one rising INJ_EN edge}                      {1}        {extracted core, schematic discriminator} last
    inject_fall           {Hits of the falling INJ_EN edge}                     {0}        {extracted core, schematic discriminator} last
    inject_other          {Other hits of an injection}                          {0}        {extracted core, schematic discriminator} last
    injection_zero        {Net charge of a zero-charge INJ_EN edge (e-)}        {20 max}   {extracted core} last
    injection_glitch      {Glitch of a zero-charge INJ_EN edge (e-)}            {200 max}  {extracted core} last
    leak_loop_stability   {Leakage loop overshoot, 0.2 nA step (%)}             {16 max}   {extracted core} last
    leak_loop_settle      {Leakage loop settling to 10% (us)}                   {300 max}  {extracted core} last
    trip_low              {Trip point against VTH at 0.55 V (mV)}               {+-5}      {schematic discriminator} last
    trip_high             {Trip point against VTH at 1.05 V (mV)}               {+-5}      {schematic discriminator} last
    hysteresis            {Discriminator hysteresis (mV)}                       {1 to 8}   {schematic discriminator} last
    hold_time             {Discriminator hold-off (ns)}                         {250 to 550} {schematic discriminator} last
    hold_dip              {HIT edges, OUT under VTH for 150 ns}                 {1}        {schematic discriminator} last
    hold_gap              {HIT edges, two pulses 1 us apart}                    {2}        {schematic discriminator} last
    noise_hits            {Pulses with a HIT edge, 24 with 3.5 mV rms of noise} {24}       {schematic discriminator} last
    noise_extra_edges     {Extra HIT edges, 24 pulses with noise}               {0}        {schematic discriminator} last
    noise_source_rms      {Noise added in the discriminator bench (mV rms)}     {3.2 to 3.8} {schematic discriminator} last
    noise_source_frequency {Its rms frequency (MHz)}                            {15 to 25} {schematic discriminator} last
    discriminator_walk    {Discriminator walk, 20 mV to 400 mV overdrive (ns)}  {6 max}    {schematic discriminator} last
    recovery_mismatch     {Return to 5%, worst of 30 mismatch samples (ns)}     {1000 max} {extracted core} max
    zero_injection_mismatch {Zero-charge injection hits, all 30 samples}        {0}        {extracted core, schematic discriminator} max
    hit_release_mismatch  {Samples whose HIT stays high after 1.63 ke-}         {0}        {extracted core, schematic discriminator} max
    threshold_dispersion_corners {Threshold dispersion, 30 samples (e- rms)}    {100 max, stretch} {extracted core, schematic discriminator} last
    model_gain            {Model gain error against the transistors (%)}        {10 max}   {model against extracted core} last
    model_own_gain        {Model charge gain at 1.63 ke- (mV/ke-)}              {40 min}   {model} last
    logic_bench           {Logic bench failures}                                {0}        {sequencer RTL with the model, Icarus} last
    logic_reset           {Unknown outputs after reset}                         {0}        {sequencer RTL, Icarus} last
    flow_setup            {Setup slack, slow and fast, 5% derate (ns)}          {0 min}    {stock flow, sky130hd} last
    flow_hold             {Hold slack, slow and fast, 5% derate (ns)}           {0 min}    {stock flow, sky130hd} last
    flow_route            {Routing violations}                                  {0}        {stock flow, sky130hd} last
}

proc read_values {path} {
    set values [dict create]
    set handle [open $path]
    gets $handle header
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }
    while {[gets $handle line] >= 0} {
        if {$line eq ""} {
            continue
        }
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            error "$path: '$line' has no number"
        }
        # a sample's value, or a statistic, belongs to the corner it names first
        set corner [lindex [split $where " ,"] 0]
        dict lappend values $row,$corner $value
    }
    close $handle
    return $values
}

proc shown {values key statistic} {
    if {![dict exists $values $key]} {
        return "not run"
    }
    set list [dict get $values $key]
    if {$statistic eq "max"} {
        set value [tcl::mathfunc::max {*}$list]
    } else {
        set value [lindex $list end]
    }
    return [format %.4g $value]
}

# name = number lines of one command bench at one corner
proc printed {run bench corner} {
    set path [file join $run spec $bench $corner command.log]
    set figures [dict create]
    if {![file readable $path]} {
        return $figures
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

proc table {header lines} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach line $lines {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set text "$rule\n"
    append text [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}] " "]] \n $rule \n
    foreach line $lines {
        append text [string trimright [join [lmap cell $line width $widths {format %-*s $width $cell}] " "]] \n
    }
    append text $rule \n
    return $text
}

set run [lindex $argv 0]
if {$argc != 1 || ![file isdirectory $run]} {
    puts stderr "usage: tclsh doc/results.tcl RUN"
    exit 1
}
set values [read_values [file join $run spec values.csv]]

puts ".. Generated by doc/results.tcl from the folder of one run of"
puts "   signoff run signoff/sweptcharge.toml. Do not edit by hand."
puts ""

set lines {}
foreach {name parameter limit view statistic} $rows {
    set line [list $parameter $limit]
    foreach corner $corners {
        lappend line [shown $values $name,$corner $statistic]
    }
    lappend line $view
    lappend lines $line
}
puts [table [list Parameter Limit {*}$corners View] $lines]

set lines {}
foreach {figure parameter} {
    cf_eff_ff {Effective feedback capacitance (fF)}
    rise_tau_ns {Rise constant, each of two poles (ns)}
    fall_tau_ns {Small-signal fall constant (ns)}
    iex_na {Reset current Iex (nA)}
    vt_mv {Thermal voltage Vt (mV)}
    enc_e {Noise, integrated .noise over the model gain (e- rms)}
    baseline_v {Baseline (V)}
    model_gain_mv_per_ke {Model gain at 1.63 ke- (mV/ke-)}
    channel_gain_mv_per_ke {Transistor gain at 1.63 ke- (mV/ke-)}
} {
    set line [list $parameter]
    foreach corner $corners {
        set figures [printed $run model $corner]
        lappend line [expr {[dict exists $figures $figure] ? [format %.4g [dict get $figures $figure]] : "not run"}]
    }
    lappend lines $line
}
puts "Model parameters, fitted by the model bench from block runs of the extracted core:"
puts ""
puts [table [list Parameter {*}$corners] $lines]

set lines {}
foreach {figure parameter scale} {
    count_charge {Count of 64 x 1.63 ke-} 1
    count_zero {Count of 64 x zero charge} 1
    cinj_ff {Injected charge per volt, as a capacitance (fF)} 1
    cinj_ff {Injected charge per volt (e-/V)} 6241.509
    inj_step_mv {INJ_HI - INJ_LO for 1.63 ke- (mV)} 1
    threshold_v {VTH (V)} 1
    baseline_v {Baseline of OUT (V)} 1
    hit_width_min_ns {Shortest HIT in the charge burst (ns)} 1
    rest_shift_charge_e {Largest baseline shift in the charge burst (e-)} 1
    rest_shift_zero_e {Largest baseline shift in the zero-charge burst (e-)} 1
    time_reversals {Time reversals of the sequencer's shim, none over an input edge} 1
} {
    set line [list $parameter]
    foreach corner $corners {
        set figures [printed $run testmode $corner]
        lappend line [expr {[dict exists $figures $figure] ? [format %.5g [expr {[dict get $figures $figure] * $scale}]] : "not run"}]
    }
    lappend lines $line
}
puts "Test mode, from the test-mode bench with the extracted core and the sequencer RTL in d_cosim:"
puts ""
puts [table [list Parameter {*}$corners] $lines]

set lines {}
foreach {bench figure parameter} {
    noise_match rms_tran_mv {Transient noise at OUT, 50 kHz to 100 MHz (mV rms)}
    noise_match rms_noise_mv {.noise at OUT, 50 kHz to 100 MHz (mV rms)}
    noise_match low_tran_mv {Transient noise, 50 kHz to 1 MHz (mV rms)}
    noise_match low_noise_mv {.noise, 50 kHz to 1 MHz (mV rms)}
    noise_match high_tran_mv {Transient noise, 1 to 100 MHz (mV rms)}
    noise_match high_noise_mv {.noise, 1 to 100 MHz (mV rms)}
    noise_match f0_tran_mhz {Transient noise, rms frequency (MHz)}
    noise_match f0_noise_mhz {.noise, rms frequency (MHz)}
    noise_match series_white_nv {Series source, white (nV/rtHz)}
    noise_match series_flicker_nv {Series source, 1/f at 1 MHz (nV/rtHz)}
    noise_match parallel_white_fa {Parallel source, white (fA/rtHz)}
    noise_match parallel_flicker_fa {Parallel source, 1/f at 1 MHz (fA/rtHz)}
    count_noise rest_shift_mv {Largest rest shift of OUT over the count with noise (mV)}
    count_noise inject_rise_hits {Hits of 64 rising INJ_EN edges of 1.63 ke- with noise}
    count_noise inject_fall_hits {Hits of 64 falling INJ_EN edges of 1.63 ke- with noise}
    count_noise inject_extra_edges {Extra HIT edges of those 64 injections}
} {
    set line [list $parameter]
    foreach corner $corners {
        set figures [printed $run $bench $corner]
        lappend line [expr {[dict exists $figures $figure] ? [format %.4g [dict get $figures $figure]] : "not run"}]
    }
    lappend lines $line
}
puts "Transient noise, from the noise_match and count_noise benches with the extracted core. The 64 injections run at ss_cold only."
puts ""
puts [table [list Parameter {*}$corners] $lines]
