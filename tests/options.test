# ----------------------------------------------------------------------------
# options.test    command-line options of the tools and design scripts
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::options

set spec {study flag jobs text l decimal count whole corner text}

test options-parse-1 {values of every kind and a flag are read, numbers written plainly} -body {
    ::ranfet::options::parse {--l 1.0 --count 010 --study --jobs 4 --corner tt} $spec
} -result {l 1.0 count 10 study 1 jobs 4 corner tt}

test options-parse-2 {nothing given gives an empty dict} -body {
    ::ranfet::options::parse {} $spec
} -result {}

test options-flag-1 {a flag given twice is refused} -body {
    ::ranfet::options::parse {--study --study} $spec
} -returnCodes error -result {option --study is given twice}

test options-flag-2 {a flag takes no value: a word after it is read as an option} -body {
    ::ranfet::options::parse {--study 1} $spec
} -returnCodes error -result {unknown option '1'; the options are --study, --jobs, --l, --count, --corner}

test options-once-1 {an option of one value given twice is refused} -body {
    ::ranfet::options::parse {--jobs 2 --jobs 3} $spec
} -returnCodes error -result {option --jobs is given twice; it takes one value}

test options-value-1 {an option at the end without its value is refused} -body {
    ::ranfet::options::parse {--study --jobs} $spec
} -returnCodes error -result {option --jobs needs a value}

test options-value-2 {garbled values of each kind are refused, naming the option} -body {
    lmap arguments {{--l 1e} {--l Inf} {--count -1} {--count 2.0} {--corner {}}} {
        catch {::ranfet::options::parse $arguments $spec} message
        set message
    }
} -result {{option --l: '1e' is not a finite decimal number} {option --l: 'Inf' is not a finite decimal number} {option --count: '-1' is not a whole number} {option --count: '2.0' is not a whole number} {option --corner: the value is empty}}

test options-unknown-1 {an unknown name or a single dash is refused, listing the options} -body {
    lmap arguments {{--cores 2} {-jobs 2} {--Jobs 2}} {
        catch {::ranfet::options::parse $arguments {jobs text}} message
        set message
    }
} -result {{unknown option '--cores'; the options are --jobs} {unknown option '-jobs'; the options are --jobs} {unknown option '--Jobs'; the options are --jobs}}

test options-repeated-1 {a repeated option collects its values in the order given} -body {
    ::ranfet::options::parse {--corner ss --l 0.5 --corner tt --l 1} $spec {corner l}
} -result {corner {ss tt} l {0.5 1.0}}

test options-repeated-2 {numbers within a part in 1e9 are one value, in both orders; 2e9 apart are two} -body {
    set out {}
    foreach arguments {{--l 1 --l 1.0000000005} {--l 1.0000000005 --l 1} {--l 1 --l 1.000000002}} {
        lappend out [catch {::ranfet::options::parse $arguments $spec l} message] $message
    }
    set out
} -result {1 {option --l: '1.0000000005' is given twice} 1 {option --l: '1' is given twice} 0 {l {1.0 1.000000002}}}

test options-repeated-3 {texts repeat as words: the same word twice is refused} -body {
    ::ranfet::options::parse {--corner tt --corner tt} $spec corner
} -returnCodes error -result {option --corner: 'tt' is given twice}

test options-kind-1 {an option declared of an unknown kind fails when it is given} -body {
    ::ranfet::options::parse {--jobs 2} {jobs count}
} -returnCodes error -result {option --jobs is declared of the unknown kind 'count'}

cleanupTests
