Xdut avdd 0 dvdd 0 vref vcm clk {% for element in range(elements) %}p{{ element }} {% endfor %}{% for element in range(elements) %}n{{ element }} {% endfor %}outp outn {{ cell }}
