lappend auto_path [file join [pwd] tcl]
package require schooner::bench
puts stderr [bench::dir]
