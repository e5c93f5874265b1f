#!/usr/bin/env tclsh
# Two-tone gain, IIP3 and cascode VCE peak from twotone.dat

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc run {arguments} {
    measure::two_tone_entry two_tone $arguments
}

measure::main twotone run $argv
