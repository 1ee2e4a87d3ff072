echo "MARK end"
rusage time
echo "DONE"
.endc
.end
