* driver bench time grid, written by python -m soard.stimulus; do not edit
VGRID grid 0 PWL(0 0 1.19e-08 0 1.1905e-08 0 1.191e-08 0 1.1915e-08 0 1.192e-08 0 1.1925e-08 0 1.193e-08 0 1.1935e-08 0 1.194e-08 0 1.1945e-08 0 1.195e-08 0 1.1955e-08 0 1.196e-08 0 1.1965e-08 0 1.197e-08 0 1.1975e-08 0 1.198e-08 0 1.1985e-08 0 1.199e-08 0 1.1995e-08 0 1.2e-08 0 1.2005e-08 0 1.201e-08 0 1.2015e-08 0 1.202e-08 0 1.2025e-08 0 1.203e-08 0 1.2035e-08 0 1.204e-08 0 1.2045e-08 0 1.205e-08 0 1.2055e-08 0 1.206e-08 0 1.2065e-08 0 1.207e-08 0 1.2075e-08 0 1.208e-08 0 1.2085e-08 0 1.209e-08 0 1.2095e-08 0 1.21e-08 0 1.2105e-08 0 1.211e-08 0 1.2115e-08 0 1.212e-08 0 1.2125e-08 0 1.213e-08 0 1.2135e-08 0 1.214e-08 0 1.2145e-08 0 1.215e-08 0 1.2155e-08 0 1.216e-08 0 1.2165e-08 0 1.217e-08 0 1.2175e-08 0 1.218e-08 0 1.2185e-08 0 1.219e-08 0 1.2195e-08 0 1.22e-08 0 1.2205e-08 0 1.221e-08 0 1.2215e-08 0 1.222e-08 0 1.2225e-08 0 1.223e-08 0 1.2235e-08 0 1.224e-08 0 1.2245e-08 0 1.225e-08 0 1.2255e-08 0 1.226e-08 0 1.2265e-08 0 1.227e-08 0 1.2275e-08 0 1.228e-08 0 1.2285e-08 0 1.229e-08 0 1.2295e-08 0 1.23e-08 0 1.2305e-08 0 1.231e-08 0 1.2315e-08 0 1.232e-08 0 1.2325e-08 0 1.233e-08 0 1.2335e-08 0 1.234e-08 0 1.2345e-08 0 1.235e-08 0 1.2355e-08 0 1.236e-08 0 1.2365e-08 0 1.237e-08 0 1.2375e-08 0 1.238e-08 0 1.2385e-08 0 1.239e-08 0 1.2395e-08 0 1.24e-08 0 1.2405e-08 0 1.241e-08 0 1.2415e-08 0 1.242e-08 0 1.2425e-08 0 1.243e-08 0 1.2435e-08 0 1.244e-08 0 1.2445e-08 0 1.245e-08 0 1.2455e-08 0 1.246e-08 0 1.2465e-08 0 1.247e-08 0 1.2475e-08 0 1.248e-08 0 1.2485e-08 0 1.249e-08 0 1.2495e-08 0 1.25e-08 0 1.2505e-08 0 1.251e-08 0 1.2515e-08 0 1.252e-08 0 1.2525e-08 0 1.253e-08 0 1.2535e-08 0 1.254e-08 0 1.2545e-08 0 1.255e-08 0 1.2555e-08 0 1.256e-08 0 1.2565e-08 0 1.257e-08 0 1.2575e-08 0 1.258e-08 0 1.2585e-08 0 1.259e-08 0 1.2595e-08 0 1.26e-08 0 1.2605e-08 0 1.261e-08 0 1.2615e-08 0 1.262e-08 0 1.2625e-08 0 1.263e-08 0 1.2635e-08 0 1.264e-08 0 1.2645e-08 0 1.265e-08 0 1.2655e-08 0 1.266e-08 0 1.2665e-08 0 1.267e-08 0 1.2675e-08 0 1.268e-08 0 1.2685e-08 0 1.269e-08 0 1.2695e-08 0 1.27e-08 0 1.2705e-08 0 1.271e-08 0 1.2715e-08 0 1.272e-08 0 1.2725e-08 0 1.273e-08 0 1.2735e-08 0 1.274e-08 0 1.2745e-08 0 1.275e-08 0 1.2755e-08 0 1.276e-08 0 1.2765e-08 0 1.277e-08 0 1.2775e-08 0 1.278e-08 0 1.2785e-08 0 1.279e-08 0 1.2795e-08 0 1.28e-08 0 1.2805e-08 0 1.281e-08 0 1.2815e-08 0 1.282e-08 0 1.2825e-08 0 1.283e-08 0 1.2835e-08 0 1.284e-08 0 1.2845e-08 0 1.285e-08 0 1.2855e-08 0 1.286e-08 0 1.2865e-08 0 1.287e-08 0 1.2875e-08 0 1.288e-08 0 1.2885e-08 0 1.289e-08 0 1.2895e-08 0 1.29e-08 0 1.2905e-08 0 1.291e-08 0 1.2915e-08 0 1.292e-08 0 1.2925e-08 0 1.293e-08 0 1.2935e-08 0 1.294e-08 0 1.2945e-08 0 1.295e-08 0 1.2955e-08 0 1.296e-08 0 1.2965e-08 0 1.297e-08 0 1.2975e-08 0 1.298e-08 0 1.2985e-08 0 1.299e-08 0 1.2995e-08 0 1.3e-08 0 1.3005e-08 0 1.301e-08 0 1.3015e-08 0 1.302e-08 0 1.3025e-08 0 1.303e-08 0 1.3035e-08 0 1.304e-08 0 1.3045e-08 0 1.305e-08 0 1.3055e-08 0 1.306e-08 0 1.3065e-08 0 1.307e-08 0 1.3075e-08 0 1.308e-08 0 1.3085e-08 0 1.309e-08 0 1.3095e-08 0 1.31e-08 0 1.3105e-08 0 1.311e-08 0 1.3115e-08 0 1.312e-08 0 1.3125e-08 0 1.313e-08 0 1.3135e-08 0 1.314e-08 0 1.3145e-08 0 1.315e-08 0 1.3155e-08 0 1.316e-08 0 1.3165e-08 0 1.317e-08 0 1.3175e-08 0 1.318e-08 0 1.3185e-08 0 1.319e-08 0 1.3195e-08 0 1.32e-08 0 1.3205e-08 0 1.321e-08 0 1.3215e-08 0 1.322e-08 0 1.3225e-08 0 1.323e-08 0 1.3235e-08 0 1.324e-08 0 1.3245e-08 0 1.325e-08 0 1.3255e-08 0 1.326e-08 0 1.3265e-08 0 1.327e-08 0 1.3275e-08 0 1.328e-08 0 1.3285e-08 0 1.329e-08 0 1.3295e-08 0 1.33e-08 0 1.3305e-08 0 1.331e-08 0 1.3315e-08 0 1.332e-08 0 1.3325e-08 0 1.333e-08 0 1.3335e-08 0 1.334e-08 0 1.3345e-08 0 1.335e-08 0 1.3355e-08 0 1.336e-08 0 1.3365e-08 0 1.337e-08 0 1.3375e-08 0 1.338e-08 0 1.3385e-08 0 1.339e-08 0 1.3395e-08 0 1.34e-08 0 1.3405e-08 0 1.341e-08 0 1.3415e-08 0 1.342e-08 0 1.3425e-08 0 1.343e-08 0 1.3435e-08 0 1.344e-08 0 1.3445e-08 0 1.345e-08 0 1.3455e-08 0 1.346e-08 0 1.3465e-08 0 1.347e-08 0 1.3475e-08 0 1.348e-08 0 1.3485e-08 0 1.349e-08 0 1.3495e-08 0 1.35e-08 0 1.3505e-08 0 1.351e-08 0 1.3515e-08 0 1.352e-08 0 1.3525e-08 0 1.353e-08 0 1.3535e-08 0 1.354e-08 0 1.3545e-08 0 1.355e-08 0 1.3555e-08 0 1.356e-08 0 1.3565e-08 0 1.357e-08 0 1.3575e-08 0 1.358e-08 0 1.3585e-08 0 1.359e-08 0 1.3595e-08 0 1.36e-08 0 1.3605e-08 0 1.361e-08 0 1.3615e-08 0 1.362e-08 0 1.3625e-08 0 1.363e-08 0 1.3635e-08 0 1.364e-08 0 1.3645e-08 0 1.365e-08 0 1.3655e-08 0 1.366e-08 0 1.3665e-08 0 1.367e-08 0 1.3675e-08 0 1.368e-08 0 1.3685e-08 0 1.369e-08 0 1.3695e-08 0 1.37e-08 0 1.3705e-08 0 1.371e-08 0 1.3715e-08 0 1.372e-08 0 1.3725e-08 0 1.373e-08 0 1.3735e-08 0 1.374e-08 0 1.3745e-08 0 1.375e-08 0 1.3755e-08 0 1.376e-08 0 1.3765e-08 0 1.377e-08 0 1.3775e-08 0 1.378e-08 0 1.3785e-08 0 1.379e-08 0 1.3795e-08 0 1.38e-08 0 1.3805e-08 0 1.381e-08 0 1.3815e-08 0 1.382e-08 0 1.3825e-08 0 1.383e-08 0 1.3835e-08 0 1.384e-08 0 1.3845e-08 0 1.385e-08 0 1.3855e-08 0 1.386e-08 0 1.3865e-08 0 1.387e-08 0 1.3875e-08 0 1.388e-08 0 1.3885e-08 0 1.389e-08 0 1.3895e-08 0 1.39e-08 0 1.3905e-08 0 1.391e-08 0 1.3915e-08 0 1.392e-08 0 1.3925e-08 0 1.393e-08 0 1.3935e-08 0 1.394e-08 0 1.3945e-08 0 1.395e-08 0 1.3955e-08 0 1.396e-08 0 1.3965e-08 0 1.397e-08 0 1.3975e-08 0 1.398e-08 0 1.3985e-08 0 1.399e-08 0 1.3995e-08 0 1.4e-08 0 1.4005e-08 0 1.401e-08 0 1.4015e-08 0 1.402e-08 0 1.4025e-08 0 1.403e-08 0 1.4035e-08 0 1.404e-08 0 1.4045e-08 0 1.405e-08 0 1.4055e-08 0 1.406e-08 0 1.4065e-08 0 1.407e-08 0 1.4075e-08 0 1.408e-08 0 1.4085e-08 0 1.409e-08 0 1.4095e-08 0 1.41e-08 0 1.4105e-08 0 1.411e-08 0 1.4115e-08 0 1.412e-08 0 1.4125e-08 0 1.413e-08 0 1.4135e-08 0 1.414e-08 0 1.4145e-08 0 1.415e-08 0 1.4155e-08 0 1.416e-08 0 1.4165e-08 0 1.417e-08 0 1.4175e-08 0 1.418e-08 0 1.4185e-08 0 1.419e-08 0 1.4195e-08 0 1.42e-08 0 1.4205e-08 0 1.421e-08 0 1.4215e-08 0 1.422e-08 0 1.4225e-08 0 1.423e-08 0 1.4235e-08 0 1.424e-08 0 1.4245e-08 0 1.425e-08 0 1.4255e-08 0 1.426e-08 0 1.4265e-08 0 1.427e-08 0 1.4275e-08 0 1.428e-08 0 1.4285e-08 0 1.429e-08 0 1.4295e-08 0 1.43e-08 0 1.4305e-08 0 1.431e-08 0 1.4315e-08 0 1.432e-08 0 1.4325e-08 0 1.433e-08 0 1.4335e-08 0 1.434e-08 0 1.4345e-08 0 1.435e-08 0 1.4355e-08 0 1.436e-08 0 1.4365e-08 0 1.437e-08 0 1.4375e-08 0 1.438e-08 0 1.4385e-08 0 1.439e-08 0 1.4395e-08 0 1.44e-08 0 3.19e-08 0 3.1905e-08 0 3.191e-08 0 3.1915e-08 0 3.192e-08 0 3.1925e-08 0 3.193e-08 0 3.1935e-08 0 3.194e-08 0 3.1945e-08 0 3.195e-08 0 3.1955e-08 0 3.196e-08 0 3.1965e-08 0 3.197e-08 0 3.1975e-08 0 3.198e-08 0 3.1985e-08 0 3.199e-08 0 3.1995e-08 0 3.2e-08 0 3.2005e-08 0 3.201e-08 0 3.2015e-08 0 3.202e-08 0 3.2025e-08 0 3.203e-08 0 3.2035e-08 0 3.204e-08 0 3.2045e-08 0 3.205e-08 0 3.2055e-08 0 3.206e-08 0 3.2065e-08 0 3.207e-08 0 3.2075e-08 0 3.208e-08 0 3.2085e-08 0 3.209e-08 0 3.2095e-08 0 3.21e-08 0 3.2105e-08 0 3.211e-08 0 3.2115e-08 0 3.212e-08 0 3.2125e-08 0 3.213e-08 0 3.2135e-08 0 3.214e-08 0 3.2145e-08 0 3.215e-08 0 3.2155e-08 0 3.216e-08 0 3.2165e-08 0 3.217e-08 0 3.2175e-08 0 3.218e-08 0 3.2185e-08 0 3.219e-08 0 3.2195e-08 0 3.22e-08 0 3.2205e-08 0 3.221e-08 0 3.2215e-08 0 3.222e-08 0 3.2225e-08 0 3.223e-08 0 3.2235e-08 0 3.224e-08 0 3.2245e-08 0 3.225e-08 0 3.2255e-08 0 3.226e-08 0 3.2265e-08 0 3.227e-08 0 3.2275e-08 0 3.228e-08 0 3.2285e-08 0 3.229e-08 0 3.2295e-08 0 3.23e-08 0 3.2305e-08 0 3.231e-08 0 3.2315e-08 0 3.232e-08 0 3.2325e-08 0 3.233e-08 0 3.2335e-08 0 3.234e-08 0 3.2345e-08 0 3.235e-08 0 3.2355e-08 0 3.236e-08 0 3.2365e-08 0 3.237e-08 0 3.2375e-08 0 3.238e-08 0 3.2385e-08 0 3.239e-08 0 3.2395e-08 0 3.24e-08 0 3.2405e-08 0 3.241e-08 0 3.2415e-08 0 3.242e-08 0 3.2425e-08 0 3.243e-08 0 3.2435e-08 0 3.244e-08 0 3.2445e-08 0 3.245e-08 0 3.2455e-08 0 3.246e-08 0 3.2465e-08 0 3.247e-08 0 3.2475e-08 0 3.248e-08 0 3.2485e-08 0 3.249e-08 0 3.2495e-08 0 3.25e-08 0 3.2505e-08 0 3.251e-08 0 3.2515e-08 0 3.252e-08 0 3.2525e-08 0 3.253e-08 0 3.2535e-08 0 3.254e-08 0 3.2545e-08 0 3.255e-08 0 3.2555e-08 0 3.256e-08 0 3.2565e-08 0 3.257e-08 0 3.2575e-08 0 3.258e-08 0 3.2585e-08 0 3.259e-08 0 3.2595e-08 0 3.26e-08 0 3.2605e-08 0 3.261e-08 0 3.2615e-08 0 3.262e-08 0 3.2625e-08 0 3.263e-08 0 3.2635e-08 0 3.264e-08 0 3.2645e-08 0 3.265e-08 0 3.2655e-08 0 3.266e-08 0 3.2665e-08 0 3.267e-08 0 3.2675e-08 0 3.268e-08 0 3.2685e-08 0 3.269e-08 0 3.2695e-08 0 3.27e-08 0 3.2705e-08 0 3.271e-08 0 3.2715e-08 0 3.272e-08 0 3.2725e-08 0 3.273e-08 0 3.2735e-08 0 3.274e-08 0 3.2745e-08 0 3.275e-08 0 3.2755e-08 0 3.276e-08 0 3.2765e-08 0 3.277e-08 0 3.2775e-08 0 3.278e-08 0 3.2785e-08 0 3.279e-08 0 3.2795e-08 0 3.28e-08 0 3.2805e-08 0 3.281e-08 0 3.2815e-08 0 3.282e-08 0 3.2825e-08 0 3.283e-08 0 3.2835e-08 0 3.284e-08 0 3.2845e-08 0 3.285e-08 0 3.2855e-08 0 3.286e-08 0 3.2865e-08 0 3.287e-08 0 3.2875e-08 0 3.288e-08 0 3.2885e-08 0 3.289e-08 0 3.2895e-08 0 3.29e-08 0 3.2905e-08 0 3.291e-08 0 3.2915e-08 0 3.292e-08 0 3.2925e-08 0 3.293e-08 0 3.2935e-08 0 3.294e-08 0 3.2945e-08 0 3.295e-08 0 3.2955e-08 0 3.296e-08 0 3.2965e-08 0 3.297e-08 0 3.2975e-08 0 3.298e-08 0 3.2985e-08 0 3.299e-08 0 3.2995e-08 0 3.3e-08 0 3.3005e-08 0 3.301e-08 0 3.3015e-08 0 3.302e-08 0 3.3025e-08 0 3.303e-08 0 3.3035e-08 0 3.304e-08 0 3.3045e-08 0 3.305e-08 0 3.3055e-08 0 3.306e-08 0 3.3065e-08 0 3.307e-08 0 3.3075e-08 0 3.308e-08 0 3.3085e-08 0 3.309e-08 0 3.3095e-08 0 3.31e-08 0 3.3105e-08 0 3.311e-08 0 3.3115e-08 0 3.312e-08 0 3.3125e-08 0 3.313e-08 0 3.3135e-08 0 3.314e-08 0 3.3145e-08 0 3.315e-08 0 3.3155e-08 0 3.316e-08 0 3.3165e-08 0 3.317e-08 0 3.3175e-08 0 3.318e-08 0 3.3185e-08 0 3.319e-08 0 3.3195e-08 0 3.32e-08 0 3.3205e-08 0 3.321e-08 0 3.3215e-08 0 3.322e-08 0 3.3225e-08 0 3.323e-08 0 3.3235e-08 0 3.324e-08 0 3.3245e-08 0 3.325e-08 0 3.3255e-08 0 3.326e-08 0 3.3265e-08 0 3.327e-08 0 3.3275e-08 0 3.328e-08 0 3.3285e-08 0 3.329e-08 0 3.3295e-08 0 3.33e-08 0 3.3305e-08 0 3.331e-08 0 3.3315e-08 0 3.332e-08 0 3.3325e-08 0 3.333e-08 0 3.3335e-08 0 3.334e-08 0 3.3345e-08 0 3.335e-08 0 3.3355e-08 0 3.336e-08 0 3.3365e-08 0 3.337e-08 0 3.3375e-08 0 3.338e-08 0 3.3385e-08 0 3.339e-08 0 3.3395e-08 0 3.34e-08 0 3.3405e-08 0 3.341e-08 0 3.3415e-08 0 3.342e-08 0 3.3425e-08 0 3.343e-08 0 3.3435e-08 0 3.344e-08 0 3.3445e-08 0 3.345e-08 0 3.3455e-08 0 3.346e-08 0 3.3465e-08 0 3.347e-08 0 3.3475e-08 0 3.348e-08 0 3.3485e-08 0 3.349e-08 0 3.3495e-08 0 3.35e-08 0 3.3505e-08 0 3.351e-08 0 3.3515e-08 0 3.352e-08 0 3.3525e-08 0 3.353e-08 0 3.3535e-08 0 3.354e-08 0 3.3545e-08 0 3.355e-08 0 3.3555e-08 0 3.356e-08 0 3.3565e-08 0 3.357e-08 0 3.3575e-08 0 3.358e-08 0 3.3585e-08 0 3.359e-08 0 3.3595e-08 0 3.36e-08 0 3.3605e-08 0 3.361e-08 0 3.3615e-08 0 3.362e-08 0 3.3625e-08 0 3.363e-08 0 3.3635e-08 0 3.364e-08 0 3.3645e-08 0 3.365e-08 0 3.3655e-08 0 3.366e-08 0 3.3665e-08 0 3.367e-08 0 3.3675e-08 0 3.368e-08 0 3.3685e-08 0 3.369e-08 0 3.3695e-08 0 3.37e-08 0 3.3705e-08 0 3.371e-08 0 3.3715e-08 0 3.372e-08 0 3.3725e-08 0 3.373e-08 0 3.3735e-08 0 3.374e-08 0 3.3745e-08 0 3.375e-08 0 3.3755e-08 0 3.376e-08 0 3.3765e-08 0 3.377e-08 0 3.3775e-08 0 3.378e-08 0 3.3785e-08 0 3.379e-08 0 3.3795e-08 0 3.38e-08 0 3.3805e-08 0 3.381e-08 0 3.3815e-08 0 3.382e-08 0 3.3825e-08 0 3.383e-08 0 3.3835e-08 0 3.384e-08 0 3.3845e-08 0 3.385e-08 0 3.3855e-08 0 3.386e-08 0 3.3865e-08 0 3.387e-08 0 3.3875e-08 0 3.388e-08 0 3.3885e-08 0 3.389e-08 0 3.3895e-08 0 3.39e-08 0 3.3905e-08 0 3.391e-08 0 3.3915e-08 0 3.392e-08 0 3.3925e-08 0 3.393e-08 0 3.3935e-08 0 3.394e-08 0 3.3945e-08 0 3.395e-08 0 3.3955e-08 0 3.396e-08 0 3.3965e-08 0 3.397e-08 0 3.3975e-08 0 3.398e-08 0 3.3985e-08 0 3.399e-08 0 3.3995e-08 0 3.4e-08 0 3.4005e-08 0 3.401e-08 0 3.4015e-08 0 3.402e-08 0 3.4025e-08 0 3.403e-08 0 3.4035e-08 0 3.404e-08 0 3.4045e-08 0 3.405e-08 0 3.4055e-08 0 3.406e-08 0 3.4065e-08 0 3.407e-08 0 3.4075e-08 0 3.408e-08 0 3.4085e-08 0 3.409e-08 0 3.4095e-08 0 3.41e-08 0 3.4105e-08 0 3.411e-08 0 3.4115e-08 0 3.412e-08 0 3.4125e-08 0 3.413e-08 0 3.4135e-08 0 3.414e-08 0 3.4145e-08 0 3.415e-08 0 3.4155e-08 0 3.416e-08 0 3.4165e-08 0 3.417e-08 0 3.4175e-08 0 3.418e-08 0 3.4185e-08 0 3.419e-08 0 3.4195e-08 0 3.42e-08 0 3.4205e-08 0 3.421e-08 0 3.4215e-08 0 3.422e-08 0 3.4225e-08 0 3.423e-08 0 3.4235e-08 0 3.424e-08 0 3.4245e-08 0 3.425e-08 0 3.4255e-08 0 3.426e-08 0 3.4265e-08 0 3.427e-08 0 3.4275e-08 0 3.428e-08 0 3.4285e-08 0 3.429e-08 0 3.4295e-08 0 3.43e-08 0 3.4305e-08 0 3.431e-08 0 3.4315e-08 0 3.432e-08 0 3.4325e-08 0 3.433e-08 0 3.4335e-08 0 3.434e-08 0 3.4345e-08 0 3.435e-08 0 3.4355e-08 0 3.436e-08 0 3.4365e-08 0 3.437e-08 0 3.4375e-08 0 3.438e-08 0 3.4385e-08 0 3.439e-08 0 3.4395e-08 0 3.44e-08 0)
RGRID grid 0 1k
