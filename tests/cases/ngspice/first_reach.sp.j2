* Test case: the engine's first_reach on a current of either sign whose DC value is its operating value
{%- from "measure.jinja" import first_reach %}
I1 {{ "0 n1" if sense > 0 else "n1 0" }} dc {{ i_op }} pwl({% for t, i in points %}{{ t }} {{ i }}{{ " " if not loop.last }}{% endfor %})
VS n1 0 0
.control
op
let i_op = i(VS)
set i_op = "$&i_op"
tran 10n {{ t_stop }}
{{ first_reach("t_reach", "i(VS)", "$i_op") }}
echo "reach_s = $&t_reach"
.endc
.end
