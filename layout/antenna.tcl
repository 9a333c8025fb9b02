# Antenna check of the drawn legs

crashbackups stop
drc off
snap internal

# Read the block
if {![info exists env(ANTENNA_GDS)] || ![file readable $env(ANTENNA_GDS)]} {
    puts "antenna: no layout to read"
    quit -noprompt
}
gds read $env(ANTENNA_GDS)
if {[lsearch -exact [cellname list allcells] legs] < 0} {
    puts "antenna: no cell legs in the layout"
    quit -noprompt
}
load legs -silent
select top cell
expand

# Extract connectivity only, into the run folder
puts "antenna: extracting"
extract no all
extract do local
extract all

# Drop the extraction warnings, so that every feedback area left is an antenna error
feedback clear
puts "antenna: checking"

# Check every gate net in debug mode, because otherwise a violation only leaves feedback areas
antennacheck debug
antennacheck
puts "antenna: feedback [feedback count]"
feedback save antenna_feedback.txt
puts "antenna: done"
quit -noprompt
