lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require gastrostim

# COMPARATOR AND ITS BIAS
gastrostim::comparator -name comparator_core
gastrostim::ring -type ptap -around comparator_core -name comparator
gastrostim::comparator -bias -name comparator_bias_core
gastrostim::ring -type ptap -around comparator_bias_core -name comparator_bias
