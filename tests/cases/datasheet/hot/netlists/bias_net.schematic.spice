* bias_net
