// ----------------------------------------------------------------------------
// abbot_pod_rx.cpp : IBIS-AMI receiver, pad to slicer input
// ----------------------------------------------------------------------------

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <string>
#include <vector>

#include "abbot_pod_rx_corners.h"

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

const char   ROOT_NAME[]        = "abbot_pod_rx";
const char   CORNER_PARAMETER[] = "Preamp_Corner";
const char   VREF_PARAMETER[]   = "Vref";
const char   OFFSET_PARAMETER[] = "Vref_Offset";
const double PI                 = 3.14159265358979323846;
const int    PATTERN_BITS       = 127;          // PRBS7 period
const int    AGGRESSOR_SHIFT    = 42;           // bits between the lines' patterns

struct Receiver {
    const PreampCorner *corner      = nullptr;
    double              alpha       = 0.0;      // one pole's step per sample
    double              reference   = 0.0;      // Vref plus Vref_Offset (V)
    double              gain        = 0.0;      // applied by AMI_Init
    double              pad_eye     = 0.0;      // pad eye that AMI_Init linearised at (V)
    bool                started     = false;    // GetWave poles settled on the first sample
    double              first_pole  = 0.0;
    double              second_pole = 0.0;
    std::string         message;
    std::string         parameters_out;
};

// ============================================================================
// Parameter string
// ============================================================================

std::vector<std::string> tokens(const char *text)
{
    std::vector<std::string> list;
    std::string atom;
    bool quoted = false;
    for (const char *c = text; c && *c; ++c) {
        if (quoted) {
            if (*c == '"') {
                list.push_back(atom);
                atom.clear();
                quoted = false;
            } else {
                atom += *c;
            }
        } else if (*c == '"') {
            quoted = true;
        } else if (*c == '(' || *c == ')' || std::isspace(static_cast<unsigned char>(*c))) {
            if (!atom.empty())
                list.push_back(atom);
            atom.clear();
            if (*c == '(' || *c == ')')
                list.push_back(std::string(1, *c));
        } else {
            atom += *c;
        }
    }
    if (quoted)
        list.clear();                       // unterminated string: treat as garbled
    else if (!atom.empty())
        list.push_back(atom);
    return list;
}

// Checks that the string is one (root ...) tree; the reason goes in error.
bool well_formed(const std::vector<std::string> &list, std::string &error)
{
    int depth = 0;
    for (const std::string &token : list) {
        if (token == "(")
            ++depth;
        else if (token == ")")
            --depth;
        if (depth < 0)
            break;
    }
    if (list.size() < 3 || list[0] != "(" || list[1] != ROOT_NAME || depth != 0) {
        error = std::string("the parameter string is not a (") + ROOT_NAME + " ...) tree";
        return false;
    }
    return true;
}

// The value of a leaf (name value), or an empty string when it is absent.
std::string leaf(const std::vector<std::string> &list, const char *name)
{
    for (size_t i = 2; i + 2 < list.size(); ++i)
        if (list[i] == "(" && list[i + 1] == name && list[i + 2] != ")" && list[i + 2] != "(")
            return list[i + 2];
    return "";
}

bool volts(const std::string &text, double &value)
{
    if (text.empty())
        return false;
    char *end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

const PreampCorner *find_corner(const std::string &name)
{
    for (const PreampCorner &corner : PREAMP_CORNERS)
        if (name == corner.name)
            return &corner;
    return nullptr;
}

// ============================================================================
// Preamp
// ============================================================================

// DC transfer, held flat beyond the table as np.interp holds it.
double transfer_mv(const PreampCorner &corner, double input_mv)
{
    const int last = corner.points - 1;
    if (input_mv <= corner.input_mv[0])
        return corner.output_mv[0];
    if (input_mv >= corner.input_mv[last])
        return corner.output_mv[last];
    int low = 0;
    int high = last;
    while (high - low > 1) {
        int middle = (low + high) / 2;
        if (corner.input_mv[middle] <= input_mv)
            low = middle;
        else
            high = middle;
    }
    double share = (input_mv - corner.input_mv[low]) / (corner.input_mv[high] - corner.input_mv[low]);
    return corner.output_mv[low] + share * (corner.output_mv[high] - corner.output_mv[low]);
}

double pole_alpha(const PreampCorner &corner, double sample_interval)
{
    double tau = 1.0 / (2.0 * PI * corner.pole_ghz * 1e9);
    return 1.0 - std::exp(-sample_interval / tau);
}

// ============================================================================
// Signal level of the channel
// ============================================================================

// PRBS7 (x^7 + x^6 + 1) from seed 0x7f, the feedback bit out, as spicebench.prbs
std::vector<int> prbs7()
{
    std::vector<int> bits(PATTERN_BITS);
    unsigned state = 0x7f;
    for (int i = 0; i < PATTERN_BITS; ++i) {
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | feedback) & 0x7f;
        bits[i] = static_cast<int>(feedback);
    }
    return bits;
}

// Pad eye height (V) of a PRBS7 stimulus of one unit peak-to-peak through the
// impulse matrix, at the best sampling phase. The aggressors carry the same
// sequence shifted by a third of its period each. The sign of the own line's
// main cursor sets the polarity, so an inverting channel gives a positive eye.
double pad_eye_height(const double *impulse_matrix, long row_size, long aggressors,
                      double sample_interval, long samples_per_bit)
{
    const long columns = aggressors + 1;
    const long length = row_size + samples_per_bit - 1;
    std::vector<double> pulses(columns * length, 0.0);
    for (long column = 0; column < columns; ++column) {
        const double *response = impulse_matrix + column * row_size;
        double *pulse = pulses.data() + column * length;
        double sum = 0.0;
        for (long n = 0; n < length; ++n) {
            if (n < row_size)
                sum += response[n];
            if (n - samples_per_bit >= 0 && n - samples_per_bit < row_size)
                sum -= response[n - samples_per_bit];
            pulse[n] = sum * sample_interval;
        }
    }

    const std::vector<int> bits = prbs7();
    double best = -1e300;
    std::vector<double> level(PATTERN_BITS);
    for (long phase = 0; phase < samples_per_bit; ++phase) {
        long main = 0;
        double peak = 0.0;
        for (long cursor = 0; phase + cursor * samples_per_bit < length; ++cursor) {
            double value = pulses[phase + cursor * samples_per_bit];
            if (std::fabs(value) > std::fabs(peak)) {
                peak = value;
                main = cursor;
            }
        }
        if (peak == 0.0)
            continue;
        const double sign = peak > 0.0 ? 1.0 : -1.0;

        std::fill(level.begin(), level.end(), 0.0);
        for (long column = 0; column < columns; ++column) {
            const double *pulse = pulses.data() + column * length;
            const long shift = column * AGGRESSOR_SHIFT;
            for (long cursor = 0; phase + cursor * samples_per_bit < length; ++cursor) {
                double value = sign * pulse[phase + cursor * samples_per_bit];
                if (value == 0.0)
                    continue;
                for (int i = 0; i < PATTERN_BITS; ++i) {
                    long bit = ((i - cursor + shift) % PATTERN_BITS + PATTERN_BITS) % PATTERN_BITS;
                    level[i] += (bits[bit] - 0.5) * value;
                }
            }
        }
        double lowest_one = 1e300;
        double highest_zero = -1e300;
        for (int i = 0; i < PATTERN_BITS; ++i) {
            int sent = bits[((i - main) % PATTERN_BITS + PATTERN_BITS) % PATTERN_BITS];
            if (sent)
                lowest_one = std::min(lowest_one, level[i]);
            else
                highest_zero = std::max(highest_zero, level[i]);
        }
        best = std::max(best, lowest_one - highest_zero);
    }
    return best > -1e299 ? best : 0.0;
}

// Large-signal gain between the pad eye's inner levels, which sit either side
// of Vref, so GetWave and the impulse give the same eye at that level. A
// closed or vanishing eye takes the small-signal gain.
double eye_gain(const PreampCorner &corner, double pad_eye, double offset)
{
    const double half = 0.5 * pad_eye;
    if (!(half > 1e-6))
        return corner.gain;
    return 1e-3 * (transfer_mv(corner, 1e3 * (half - offset))
                   - transfer_mv(corner, 1e3 * (-half - offset))) / pad_eye;
}

void set_message(Receiver &receiver, char **msg, const std::string &text)
{
    receiver.message = text;
    if (msg)
        *msg = const_cast<char *>(receiver.message.c_str());
}

}  // namespace

// ============================================================================
// AMI entry points
// ============================================================================

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors,
                         double sample_interval, double bit_time, char *AMI_parameters_in,
                         char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    Receiver *receiver = new Receiver;
    if (AMI_memory_handle)
        *AMI_memory_handle = receiver;
    receiver->parameters_out = std::string("(") + ROOT_NAME + ")";
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());

    // inputs
    if (!impulse_matrix || row_size < 1 || aggressors < 0) {
        set_message(*receiver, msg, "abbot_pod_rx error: no impulse response was given");
        return 0;
    }
    if (!(sample_interval > 0.0) || !(bit_time >= sample_interval)) {
        set_message(*receiver, msg, "abbot_pod_rx error: bad sample interval or bit time");
        return 0;
    }
    std::vector<std::string> list = tokens(AMI_parameters_in);
    std::string error;
    if (!well_formed(list, error)) {
        set_message(*receiver, msg, "abbot_pod_rx error: " + error);
        return 0;
    }
    std::string name = leaf(list, CORNER_PARAMETER);
    const PreampCorner *corner = find_corner(name);
    if (!corner) {
        set_message(*receiver, msg, "abbot_pod_rx error: " +
                    (name.empty() ? std::string("no ") + CORNER_PARAMETER + " in the parameter string"
                                  : "unknown corner '" + name + "'"));
        return 0;
    }
    double vref = 0.0;
    if (!volts(leaf(list, VREF_PARAMETER), vref)) {
        set_message(*receiver, msg, std::string("abbot_pod_rx error: no ") + VREF_PARAMETER +
                    " in volts in the parameter string");
        return 0;
    }
    double offset = 0.0;
    std::string offset_text = leaf(list, OFFSET_PARAMETER);
    if (!offset_text.empty() && !volts(offset_text, offset)) {
        set_message(*receiver, msg, std::string("abbot_pod_rx error: ") + OFFSET_PARAMETER +
                    " '" + offset_text + "' is not a number");
        return 0;
    }
    receiver->corner = corner;
    receiver->alpha = pole_alpha(*corner, sample_interval);
    receiver->reference = vref + offset;

    // gain at the signal level that the channel itself delivers
    long samples_per_bit = std::max(1L, std::lround(bit_time / sample_interval));
    receiver->pad_eye = pad_eye_height(impulse_matrix, row_size, aggressors, sample_interval,
                                       samples_per_bit);
    receiver->gain = eye_gain(*corner, receiver->pad_eye, offset);

    // that gain, then the two poles, on every column
    const double alpha = receiver->alpha;
    const double gain = receiver->gain;
    for (long column = 0; column <= aggressors; ++column) {
        double *response = impulse_matrix + column * row_size;
        double first = 0.0;
        double second = 0.0;
        for (long n = 0; n < row_size; ++n) {
            first += alpha * (gain * response[n] - first);
            second += alpha * (first - second);
            response[n] = second;
        }
    }

    char text[240];
    std::snprintf(text, sizeof text,
                  "abbot_pod_rx %s: pad eye %.4g V, preamp gain %.4g across it "
                  "(%.4g at the threshold), two poles at %.4g GHz, reference %.4g V",
                  corner->name, receiver->pad_eye, gain, corner->gain, corner->pole_ghz,
                  receiver->reference);
    set_message(*receiver, msg, text);
    return 1;
}

// The wave is the pad voltage (V) and becomes the slicer input (V). The DC
// transfer of the pad less the reference limits before the poles, as in the
// transistor preamp.
AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times,
                            char **AMI_parameters_out, void *AMI_memory)
{
    Receiver *receiver = static_cast<Receiver *>(AMI_memory);
    if (!receiver || !receiver->corner || !wave || wave_size < 0)
        return 0;
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());

    const PreampCorner &corner = *receiver->corner;
    const double alpha = receiver->alpha;
    for (long n = 0; n < wave_size; ++n) {
        double limited = 1e-3 * transfer_mv(corner, 1e3 * (wave[n] - receiver->reference));
        if (!receiver->started) {
            receiver->first_pole = limited;
            receiver->second_pole = limited;
            receiver->started = true;
        }
        receiver->first_pole += alpha * (limited - receiver->first_pole);
        receiver->second_pole += alpha * (receiver->first_pole - receiver->second_pole);
        wave[n] = receiver->second_pole;
    }

    // no clock recovery: the slicer is clocked by the strobe
    if (clock_times)
        clock_times[0] = -1.0;
    return 1;
}

AMI_EXPORT long AMI_Close(void *AMI_memory)
{
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}
