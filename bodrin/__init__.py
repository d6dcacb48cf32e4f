# Bodrin channel tools
