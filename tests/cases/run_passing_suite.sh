echo "PASS case:one"
