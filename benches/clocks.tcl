puts stderr [array get ::env SIGNOFF*]
exit 1
