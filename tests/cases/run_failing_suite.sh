echo "PASS case:one"
echo "FAIL case:two: 3, not 2"
echo "a line of the suite beside its cases"
exit 1
