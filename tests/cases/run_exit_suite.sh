echo "PASS case:one"
exit 3
