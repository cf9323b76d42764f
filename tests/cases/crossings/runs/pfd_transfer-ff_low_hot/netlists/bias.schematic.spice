* bias
