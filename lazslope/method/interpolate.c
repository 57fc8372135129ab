/* Monotone cubic interpolation of ln(I) in the device tables, with its derivatives on VGS, VDS and VSB.

   The interpolant is Table.current's, with divisions turned into multiplications where that is cheaper, so
   the two agree to rounding. Built by make into build/lib and loaded by lazslope.method.reader with ctypes. */

#include <math.h>
#include <stdint.h>

enum { VGS, VDS, VSB, TEMPERATURE, AXES };
enum { DIRECTIONS = 3 };
enum { EXTEND = 1, NO_VSB_DERIVATIVE = 2 };

typedef struct {
    const double *nodes;
    int64_t size;
} axis_t;

typedef struct {
    int64_t window[4];
    double before, step, after, t;
    double inverse_before, inverse_step, inverse_after;
    int first, last;
} place_t;

static double sign_of(double value)
{
    return (double)((value > 0) - (value < 0));
}

static int locate(const axis_t *axis, double value, place_t *place)
{
    const double *nodes = axis->nodes;
    int64_t size = axis->size;
    int outside = !(value >= nodes[0] && value <= nodes[size - 1]);
    if (outside)
        value = isnan(value) ? nodes[0] : (value < nodes[0] ? nodes[0] : nodes[size - 1]);

    /* Last node at or below the value, and never the last node itself */
    int64_t low = 0, high = size;
    while (high - low > 1) {
        int64_t middle = (low + high) / 2;
        if (nodes[middle] <= value)
            low = middle;
        else
            high = middle;
    }
    int64_t cell = low < size - 2 ? low : size - 2;

    for (int column = 0; column < 4; column++) {
        int64_t node = cell - 1 + column;
        place->window[column] = node < 0 ? 0 : (node > size - 1 ? size - 1 : node);
    }
    place->before = nodes[place->window[1]] - nodes[place->window[0]];
    place->step = nodes[place->window[2]] - nodes[place->window[1]];
    place->after = nodes[place->window[3]] - nodes[place->window[2]];
    place->t = (value - nodes[cell]) / place->step;
    place->inverse_before = 1 / place->before;
    place->inverse_step = 1 / place->step;
    place->inverse_after = 1 / place->after;
    place->first = cell == 0;
    place->last = cell == size - 2;
    return outside;
}

static void basis(double t, double values[4], double rates[4])
{
    double square = t * t;
    double cube = square * t;
    values[0] = 2 * cube - 3 * square + 1;
    values[1] = cube - 2 * square + t;
    values[2] = -2 * cube + 3 * square;
    values[3] = cube - square;
    rates[0] = 6 * square - 6 * t;
    rates[1] = 3 * square - 4 * t + 1;
    rates[2] = 6 * t - 6 * square;
    rates[3] = 3 * square - 2 * t;
}

/* The weighted harmonic mean of two secants, (l + r)/(l/before + r/after), written with one division */
static double inner_slope(double before, double after, double step_before, double step_after,
                          double *on_before, double *on_after)
{
    if (!(before * after > 0)) {
        *on_before = *on_after = 0;
        return 0;
    }
    double left = 2 * step_after + step_before, right = step_after + 2 * step_before, sum = left + right;
    double inverse = 1 / (left * after + right * before);
    double share = sum * inverse * inverse;
    *on_before = left * share * after * after;
    *on_after = right * share * before * before;
    return sum * before * after * inverse;
}

static double end_slope(double first, double second, double near, double far, double *on_first, double *on_second)
{
    double inverse = 1 / (near + far);
    double slope = ((2 * near + far) * first - near * second) * inverse;
    *on_first = (2 * near + far) * inverse;
    *on_second = -near * inverse;
    if (sign_of(slope) != sign_of(first)) {
        *on_first = *on_second = 0;
        return 0;
    }
    if (sign_of(first) != sign_of(second) && fabs(slope) > 3 * fabs(first)) {
        *on_first = 3;
        *on_second = 0;
        return 3 * first;
    }
    return slope;
}

/* One window of four values along an axis, with the derivatives of each value in count directions
   (changes[direction][column]). Returns the interpolated value, writes the carried derivatives and, where own
   is given, the derivative on this axis. */
static double hermite(const double values[4], const place_t *place, const double weights[4],
                      const double rates[4], int count, const double changes[][4], double *carried, double *own)
{
    double step = place->step;
    if (place->first && place->last) {
        double t = place->t;
        for (int direction = 0; direction < count; direction++)
            carried[direction] = changes[direction][1] + t * (changes[direction][2] - changes[direction][1]);
        if (own)
            *own = (values[2] - values[1]) / step;
        return values[1] + t * (values[2] - values[1]);
    }

    double secant_before = place->first ? 0 : (values[1] - values[0]) * place->inverse_before;
    double secant = (values[2] - values[1]) * place->inverse_step;
    double secant_after = place->last ? 0 : (values[3] - values[2]) * place->inverse_after;
    double start_before = 0, start_on = 0, start_after = 0, end_before = 0, end_on = 0, end_after = 0;
    double start, end;
    if (place->first)
        start = end_slope(secant, secant_after, step, place->after, &start_on, &start_after);
    else
        start = inner_slope(secant_before, secant, place->before, step, &start_before, &start_on);
    if (place->last)
        end = end_slope(secant, secant_before, step, place->before, &end_on, &end_before);
    else
        end = inner_slope(secant, secant_after, step, place->after, &end_on, &end_after);

    double result = weights[0] * values[1] + weights[1] * step * start + weights[2] * values[2]
                    + weights[3] * step * end;
    if (own)
        *own = (rates[0] * values[1] + rates[1] * step * start + rates[2] * values[2] + rates[3] * step * end)
               * place->inverse_step;
    for (int direction = 0; direction < count; direction++) {
        const double *change = changes[direction];
        double change_before = place->first ? 0 : (change[1] - change[0]) * place->inverse_before;
        double change_on = (change[2] - change[1]) * place->inverse_step;
        double change_after = place->last ? 0 : (change[3] - change[2]) * place->inverse_after;
        double start_change = start_before * change_before + start_on * change_on + start_after * change_after;
        double end_change = end_before * change_before + end_on * change_on + end_after * change_after;
        carried[direction] = weights[0] * change[1] + weights[1] * step * start_change + weights[2] * change[2]
                             + weights[3] * step * end_change;
    }
    return result;
}

/* ln(I) of one table at one bias inside it, with its gradient on (VGS, VDS, VSB). An axis whose bias sits on a
   node needs only that node, because the cubic there is the node's value whatever its slopes, so the VSB axis
   is cut to its node where its own derivative is not wanted and the temperature axis always is. */
static double evaluate(const double *records, const int64_t strides[4], int64_t terminal, const place_t places[AXES],
                       int vsb_wanted, double gradient[DIRECTIONS])
{
    double weights[AXES][4], rates[AXES][4];
    for (int axis = 0; axis < AXES; axis++)
        basis(places[axis].t, weights[axis], rates[axis]);
    int cut_vsb = !vsb_wanted && places[VSB].t == 0;
    int cut_temperature = places[TEMPERATURE].t == 0;
    int vsb_first = cut_vsb ? 1 : 0, vsb_count = cut_vsb ? 1 : 4;
    int temperature_first = cut_temperature ? 1 : 0, temperature_count = cut_temperature ? 1 : 4;

    /* VGS from the records, whose slopes come with the table */
    const place_t *vgs = &places[VGS];
    int64_t cell = vgs->window[1];
    double step = vgs->step;
    double value_weights[4] = {weights[VGS][0], weights[VGS][1] * step, weights[VGS][2], weights[VGS][3] * step};
    double rate_weights[4] = {rates[VGS][0] / step, rates[VGS][1], rates[VGS][2] / step, rates[VGS][3]};
    double level1[4][4][4], rise1[4][4][4];
    int64_t offsets[4];
    for (int t = 0; t < temperature_count; t++)
        offsets[t] = places[TEMPERATURE].window[temperature_first + t] * strides[3];
    for (int d = 0; d < 4; d++)
        for (int b = 0; b < vsb_count; b++) {
            const double *start = records + 4 * (terminal * strides[0] + places[VDS].window[d] * strides[1]
                                                 + places[VSB].window[vsb_first + b] * strides[2] + cell);
            for (int t = 0; t < temperature_count; t++) {
                const double *record = start + 4 * offsets[t];
                level1[d][b][t] = record[0] * value_weights[0] + record[1] * value_weights[1]
                                  + record[2] * value_weights[2] + record[3] * value_weights[3];
                rise1[d][b][t] = record[0] * rate_weights[0] + record[1] * rate_weights[1]
                                 + record[2] * rate_weights[2] + record[3] * rate_weights[3];
            }
        }

    /* VDS */
    double level2[4][4], changes2[4][4][2];
    for (int b = 0; b < vsb_count; b++)
        for (int t = 0; t < temperature_count; t++) {
            double values[4], changes[1][4], carried[1], own;
            for (int d = 0; d < 4; d++) {
                values[d] = level1[d][b][t];
                changes[0][d] = rise1[d][b][t];
            }
            level2[b][t] = hermite(values, &places[VDS], weights[VDS], rates[VDS], 1, changes, carried, &own);
            changes2[b][t][0] = carried[0];
            changes2[b][t][1] = own;
        }

    /* VSB */
    double level3[4], changes3[4][3];
    for (int t = 0; t < temperature_count; t++) {
        if (cut_vsb) {
            level3[t] = level2[0][t];
            changes3[t][0] = changes2[0][t][0];
            changes3[t][1] = changes2[0][t][1];
            changes3[t][2] = 0;
            continue;
        }
        double values[4], changes[2][4], carried[2], own;
        for (int b = 0; b < 4; b++) {
            values[b] = level2[b][t];
            changes[0][b] = changes2[b][t][0];
            changes[1][b] = changes2[b][t][1];
        }
        level3[t] = hermite(values, &places[VSB], weights[VSB], rates[VSB], 2, changes, carried, &own);
        changes3[t][0] = carried[0];
        changes3[t][1] = carried[1];
        changes3[t][2] = own;
    }

    /* Temperature */
    if (cut_temperature) {
        for (int direction = 0; direction < DIRECTIONS; direction++)
            gradient[direction] = changes3[0][direction];
        return level3[0];
    }
    double changes[3][4];
    for (int t = 0; t < 4; t++)
        for (int direction = 0; direction < DIRECTIONS; direction++)
            changes[direction][t] = changes3[t][direction];
    return hermite(level3, &places[TEMPERATURE], weights[TEMPERATURE], rates[TEMPERATURE], DIRECTIONS, changes,
                   gradient, 0);
}

typedef struct {
    const double *const *records;
    axis_t axes[AXES];
    const int64_t *strides;
    double first_vgs, second_vgs, first_vds, last_vds;
} tables_t;

static void prepare(tables_t *tables, const double *const *records, const double *const *nodes, const int64_t *sizes,
                    const int64_t *strides)
{
    tables->records = records;
    for (int axis = 0; axis < AXES; axis++) {
        tables->axes[axis].nodes = nodes[axis];
        tables->axes[axis].size = sizes[axis];
    }
    tables->strides = strides;
    tables->first_vgs = nodes[VGS][0];
    tables->second_vgs = nodes[VGS][1];
    tables->first_vds = nodes[VDS][0];
    tables->last_vds = nodes[VDS][sizes[VDS] - 1];
}

/* ln(I) of one row and its gradient. Returns 1 where the bias lies outside the table. */
static int read_row(const tables_t *tables, int64_t table, int64_t terminal, uint8_t flags, double gate, double drain,
                    double bulk, double temperature, double *result, double gradient[DIRECTIONS])
{
    const axis_t *axes = tables->axes;
    place_t places[AXES];
    int extend = flags & EXTEND, vsb_wanted = !(flags & NO_VSB_DERIVATIVE);
    int below = extend && gate < tables->first_vgs;
    int out = !(drain >= 0 && drain <= tables->last_vds);
    double scale = 0, scale_rate = 0;
    if (drain < tables->first_vds) {
        scale = log(drain / tables->first_vds);
        scale_rate = 1.0 / drain;
        drain = tables->first_vds;
    }
    out |= locate(&axes[VGS], below ? tables->first_vgs : gate, &places[VGS]);
    out |= locate(&axes[VDS], drain, &places[VDS]);
    out |= locate(&axes[VSB], bulk, &places[VSB]);
    out |= locate(&axes[TEMPERATURE], temperature, &places[TEMPERATURE]);
    if (extend && isnan(gate))
        out = 1;

    const double *records = tables->records[table];
    double value = evaluate(records, tables->strides, terminal, places, vsb_wanted, gradient);
    if (below && isfinite(value)) {
        double at_step[DIRECTIONS];
        locate(&axes[VGS], tables->second_vgs, &places[VGS]);
        double next = evaluate(records, tables->strides, terminal, places, vsb_wanted, at_step);
        double width = tables->second_vgs - tables->first_vgs, distance = gate - tables->first_vgs;
        double rise = (next - value) / width;
        double slope = rise > 0 ? rise : 0;
        for (int direction = 1; direction < DIRECTIONS; direction++)
            if (rise > 0)
                gradient[direction] += distance * (at_step[direction] - gradient[direction]) / width;
        gradient[0] = slope;
        value += distance * slope;
    }
    if (scale_rate > 0)
        gradient[1] = scale_rate;
    *result = value + scale;
    return out;
}

/* Rows of ln(I) at (VGS, VDS, VSB, temperature), each from its own table and terminal. All tables share the
   axes and the record strides. A row whose bias lies outside its table is marked in outside, and its value
   and gradient are those of the nearest bias inside. Below the first VDS the current falls in proportion to
   VDS. A row whose flags hold EXTEND goes on below the first VGS with the slope of the first VGS cell, held at
   zero or above. A row whose flags hold NO_VSB_DERIVATIVE may get 0 for that derivative, which saves work where
   VSB is fixed on a node. Returns the number of rows marked. */
int64_t lazslope_read(int64_t rows, const double *const *records, const int64_t *table, const int64_t *terminal,
                      const double *vgs, const double *vds, const double *vsb, const double *temperature,
                      const uint8_t *flags, const double *const *nodes, const int64_t *sizes,
                      const int64_t *strides, double *values, double *gradients, uint8_t *outside)
{
    tables_t tables;
    prepare(&tables, records, nodes, sizes, strides);
    int64_t marked = 0;
    for (int64_t row = 0; row < rows; row++) {
        int out = read_row(&tables, table[row], terminal[row], flags[row], vgs[row], vds[row], vsb[row],
                           temperature[row], &values[row], gradients + DIRECTIONS * row);
        outside[row] = (uint8_t)out;
        marked += out;
    }
    return marked;
}

/* A root search of one row: ln(I) of one device along a line of biases, or the balance of two devices that
   share a node between the rails */
typedef struct {
    const tables_t *tables;
    int64_t table[2], terminal[2];
    uint8_t flags[2];
    const double *base[2], *direction[2];
    double temperature, target, span;
} problem_t;

typedef double (*function_t)(const problem_t *problem, double v, double *slope);
typedef double (*unit_t)(const problem_t *problem, double v);

static double level(const problem_t *problem, int side, double along, double *rate)
{
    const double *base = problem->base[side], *direction = problem->direction[side];
    double gradient[DIRECTIONS], value;
    uint8_t flags = (uint8_t)(problem->flags[side] | (direction[2] == 0 ? NO_VSB_DERIVATIVE : 0));
    int out = read_row(problem->tables, problem->table[side], problem->terminal[side], flags,
                       base[0] + along * direction[0], base[1] + along * direction[1], base[2] + along * direction[2],
                       problem->temperature, &value, gradient);
    *rate = gradient[0] * direction[0] + gradient[1] * direction[1] + gradient[2] * direction[2];
    return out ? NAN : value;
}

/* ln(I) - target at base + v·direction */
static double line(const problem_t *problem, double v, double *slope)
{
    return level(problem, 0, v, slope) - problem->target;
}

static double line_unit(const problem_t *problem, double v)
{
    (void)problem;
    return fabs(v) > 1 ? fabs(v) : 1;
}

/* The node sits at span·σ(z) above its lower rail and span·σ(-z) below its upper one. The first device's
   current at base + span·σ(z)·direction against the second's at base + span·σ(-z)·direction, in logarithms. */
static double balance(const problem_t *problem, double z, double *slope)
{
    double above = problem->span / (1 + exp(-z)), below = problem->span / (1 + exp(z));
    double rate = above * below / problem->span, first, second;
    double value = level(problem, 0, above, &first) - level(problem, 1, below, &second) - problem->target;
    *slope = (first + second) * rate;
    return value;
}

/* A step in z is worth span·σ(z)·σ(-z) volts, so the width is held in volts */
static double balance_unit(const problem_t *problem, double z)
{
    (void)problem;
    double above = 1 / (1 + exp(-z)), below = 1 / (1 + exp(z));
    return 1 / (above * below);
}

/* ln(x) - ln(IS) - target, rising in w, for a device whose source current IS, the drain less the bulk current at
   base + x·direction, returns through a resistance that drops x, with w = ln(x). VGS and VDS are held at zero
   or above, because the top of the bracket can take them a rounding below. A source current at or below zero
   gives +inf. */
static double degeneration(const problem_t *problem, double w, double *slope)
{
    const double *base = problem->base[0], *direction = problem->direction[0];
    double x = exp(w), bias[3], levels[2], rates[2];
    for (int axis = 0; axis < 3; axis++) {
        bias[axis] = base[axis] + x * direction[axis];
        if (axis < 2 && bias[axis] < 0)
            bias[axis] = 0;
    }
    for (int terminal = 0; terminal < 2; terminal++) {
        double gradient[DIRECTIONS];
        if (read_row(problem->tables, problem->table[0], terminal, problem->flags[0], bias[0], bias[1], bias[2],
                     problem->temperature, &levels[terminal], gradient))
            return NAN;
        rates[terminal] = gradient[0] * direction[0] + gradient[1] * direction[1] + gradient[2] * direction[2];
    }
    double drain = exp(levels[0]), leak = exp(levels[1]), source = drain - leak;
    if (!(source > 0)) {
        *slope = NAN;
        return INFINITY;
    }
    *slope = 1 - x * (drain * rates[0] - leak * rates[1]) / source;
    return w - log(source) - problem->target;
}

/* A step in w is worth x volts, so the width is held in volts below 1 V */
static double degeneration_unit(const problem_t *problem, double w)
{
    (void)problem;
    double inverse = exp(-w);
    return inverse > 1 ? inverse : 1;
}

/* The v in [a, b] where the rising function crosses zero: Newton steps that stay inside the bracket and at
   least halve the last move, and a halving of the bracket otherwise. It stops where the value is within
   residual of zero, or where the bracket or the Newton step is narrower than width times the unit at v. */
enum { ROOT_BELOW = 1, ROOT_ABOVE = 2, LOST = 4, UNSETTLED = 8 };

static uint8_t search(const problem_t *problem, function_t function, unit_t unit, double a, double b, int64_t steps,
                      double residual, double width, double *root)
{
    double slope;
    double fa = function(problem, a, &slope);
    double fb = function(problem, b, &slope);
    uint8_t status = (uint8_t)((fa > 0 ? ROOT_BELOW : 0) | (fb < 0 ? ROOT_ABOVE : 0));
    *root = NAN;
    if (fa == 0)
        *root = a;
    if (fb == 0)
        *root = b;
    if (!(fa < 0 && fb > 0))
        return (uint8_t)(status | (isnan(fa) || isnan(fb) ? LOST : 0));

    double secant = (a * fb - b * fa) / (fb - fa);
    double x = isfinite(secant) && secant > a && secant < b ? secant : 0.5 * (a + b);
    double moved = INFINITY;
    for (int64_t step = 0; step < steps; step++) {
        double value = function(problem, x, &slope);
        if (isnan(value))
            return (uint8_t)(status | LOST);
        if (value > 0)
            b = x;
        else
            a = x;
        double newton = x - value / slope;
        int inside = isfinite(newton) && newton > a && newton < b;
        double next = inside && fabs(newton - x) <= 0.5 * moved ? newton : 0.5 * (a + b);
        double scale = width * unit(problem, x);
        if (fabs(value) <= residual || b - a <= scale || (inside && fabs(newton - x) <= scale)) {
            *root = x;
            return status;
        }
        moved = fabs(next - x);
        x = next;
    }
    return (uint8_t)(status | UNSETTLED);
}

/* For each row the v in [low, high] where ln(I) at the biases base + v·direction (rows x 3) rises through
   target. At each root, levels holds ln(I) of the drain and of the bulk there (rows x 2). status holds
   ROOT_BELOW where the root lies below low, ROOT_ABOVE where it lies above high, LOST where the table has no
   value on the way and UNSETTLED where steps ran out. Returns the number of rows that ran out of steps. */
int64_t lazslope_solve(int64_t rows, const double *const *records, const int64_t *table, const int64_t *terminal,
                       const uint8_t *flags, const double *const *nodes, const int64_t *sizes, const int64_t *strides,
                       const double *base, const double *direction, const double *temperature,
                       const double *target, const double *low, const double *high, int64_t steps,
                       double residual, double width, double *roots, double *levels, uint8_t *status)
{
    tables_t tables;
    prepare(&tables, records, nodes, sizes, strides);
    int64_t unsettled = 0;
    for (int64_t row = 0; row < rows; row++) {
        problem_t problem = {&tables, {table[row], 0}, {terminal[row], 0}, {flags[row], 0},
                             {base + 3 * row, 0}, {direction + 3 * row, 0}, temperature[row], target[row], 0};
        status[row] = search(&problem, line, line_unit, low[row], high[row], steps, residual, width, &roots[row]);
        unsettled += (status[row] & UNSETTLED) != 0;
        for (int64_t side = 0; side < 2; side++) {
            double rate;
            problem.terminal[0] = side;
            levels[2 * row + side] = isnan(roots[row]) ? NAN : level(&problem, 0, roots[row], &rate);
        }
    }
    return unsettled;
}

/* For each row the z in [low, high] where the first device's ln(I) at base + span·σ(z)·direction rises through
   the second's at its base + span·σ(-z)·direction plus target, with the states of lazslope_solve. Bases and
   directions are rows x 3, the first device's before the second's in each argument. */
int64_t lazslope_balance(int64_t rows, const double *const *records, const int64_t *table, const int64_t *terminal,
                         const uint8_t *flags, const double *const *nodes, const int64_t *sizes,
                         const int64_t *strides, const double *base, const double *direction, const double *span,
                         const double *temperature, const double *target, const double *low, const double *high,
                         int64_t steps, double residual, double width, double *roots, uint8_t *status)
{
    tables_t tables;
    prepare(&tables, records, nodes, sizes, strides);
    int64_t unsettled = 0;
    for (int64_t row = 0; row < rows; row++) {
        problem_t problem = {&tables, {table[row], table[rows + row]}, {terminal[row], terminal[rows + row]},
                             {flags[row], flags[rows + row]}, {base + 3 * row, base + 3 * (rows + row)},
                             {direction + 3 * row, direction + 3 * (rows + row)}, temperature[row], target[row],
                             span[row]};
        status[row] = search(&problem, balance, balance_unit, low[row], high[row], steps, residual, width, &roots[row]);
        unsettled += (status[row] & UNSETTLED) != 0;
    }
    return unsettled;
}

/* For each row the w in [low, high] where ln(x) - ln(IS) rises through target, with x = exp(w) and IS the source
   current of a device at base + x·direction, with the states of lazslope_solve. This is the drop x on a
   resistance that carries the device's source current, with target the logarithm of that resistance. */
int64_t lazslope_degenerate(int64_t rows, const double *const *records, const int64_t *table,
                            const uint8_t *flags, const double *const *nodes, const int64_t *sizes,
                            const int64_t *strides, const double *base, const double *direction,
                            const double *temperature, const double *target, const double *low, const double *high,
                            int64_t steps, double residual, double width, double *roots, uint8_t *status)
{
    tables_t tables;
    prepare(&tables, records, nodes, sizes, strides);
    int64_t unsettled = 0;
    for (int64_t row = 0; row < rows; row++) {
        problem_t problem = {&tables, {table[row], 0}, {0, 0}, {flags[row], 0}, {base + 3 * row, 0},
                             {direction + 3 * row, 0}, temperature[row], target[row], 0};
        status[row] = search(&problem, degeneration, degeneration_unit, low[row], high[row], steps, residual, width,
                             &roots[row]);
        unsettled += (status[row] & UNSETTLED) != 0;
    }
    return unsettled;
}
