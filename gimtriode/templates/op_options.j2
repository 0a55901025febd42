{% if noise is defined %}
* the followers' loops never converge from the first Newton guess, so the search for the operating point goes
* straight to gmin stepping; KLU would be faster but has no noise analysis
.option noopiter
{% else %}
* the followers' loops never converge from the first Newton guess, so the search for the operating point goes
* straight to gmin stepping, and KLU factors the matrix faster
.option noopiter klu
{% endif %}
