echo "a line, but no case"
